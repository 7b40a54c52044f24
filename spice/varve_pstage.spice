* varve_pstage: first PTAT stage, pMOS input, vptat1 = vctat + VGG1
.subckt varve_pstage vdd vss vin out fb pg ng nc

* tail
* one bias unit on pg, long so it stays in weak inversion at 0.12 V
XT tail pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, D1 carries four times the current of D2
* very wide and short, because VSG(D2) + VSD(D4) must leave 0.12 V of tail above vptat1 at ss, 1.4 V, 0 C
* Ten fingers of 14 um, as drawn, so each drain strip borders the gate on both long edges.
* Two such fingers moved VREF at 70 C 0.6 mV less than one did through their junction
* leakage (one finger: +0.65 mV against no junctions).
XD1 m1 vin s1 s1 sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.5
XD2 out fb s2 s2 sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.5

* cross-coupled pairs
* L sets VSD(D4) = VSG(D4) - VGS(D6): 215 mV at ss 0 C and 200 mV at ff 70 C (headroom bench)
* Each is two 5/1.1 fingers in parallel, the W/L of one 5/0.55 finger, so the layout
* can cross D3 with D4. The single 5/0.55 finger left VSD(D4) at 159 mV at ff 70 C, and
* fingers of 2.5 um fall in another bin and left it 12.5 mV over 4VT at fast.
XD3A s1 g3 tail tail sky130_fd_pr__pfet_01v8 w=5 l=1.1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3B s1 g3 tail tail sky130_fd_pr__pfet_01v8 w=5 l=1.1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4A s2 g4 tail tail sky130_fd_pr__pfet_01v8 w=5 l=1.1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4B s2 g4 tail tail sky130_fd_pr__pfet_01v8 w=5 l=1.1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* seven units against one give the third log term and lift vptat1 for the second stage
* each unit two fingers of 5 um, as drawn, so D6 sits in the middle of D5's fourteen
XD5A vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5B vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5C vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5D vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5E vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5F vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XD5G vdd s1 g3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* one unit, wide and short for a low VGS that keeps the M4 cascode out of triode at ff 70 C
XD6 vdd s2 g4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror, four units to one
* L=20 units run at the bias unit's current density, so the low-voltage cascode keeps 0.15 V on them
XM1A m1x m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B m1x m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1C m1x m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D m1x m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 m2x m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascodes at the units' density and current
* XC1 narrower than the units' density, for 20 mV more VDS on itself at ff, 70 C (headroom bench)
XC1 m1 nc m1x vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 out nc m2x vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D5 and D6 bias
* one bias unit each on ng, never copied from M1, so the stage has no zero-current state
* Each is two 1/16 halves in parallel, the same W/L and model bin as one 1/8 unit, so the
* layout can cross M3 with M4.
XM3A m3x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B m3x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4A m4x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B m4x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascodes at the unit's size
XC3 g3 nc m3x vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 g4 nc m4x vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varve_pstage
