* varve_nstage: second PTAT stage, nMOS input with trim, vref = vptat1 + VGG2
.subckt varve_nstage vdd vss vin out fb pg pc ng t0 t1 t2 t3 t4 t5

* tail
* Three bias units on ng, long so they stay in weak inversion at 0.12 V. The D1 branch
* gets a fifth of the tail, about 1.2 nA, so the on trim units' junction leakage at 70 C
* is a smaller share of it.
XTA tail ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB tail ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC tail ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D1, eight trim units that are always on
* the trim unit (23 um2 of gate, two fingers, scripts/make_trim.py)
XD1A d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1B d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1C d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1D d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1E d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1F d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1G d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XD1H d1 vin s1 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
* D1 cascode
* Gate on p5, one VSG(D5) above s1, so the bank keeps about 0.15 to 0.23 V over corners
* while m1 follows vdd. Without it the bank's drain carried the supply into vptat1 and vref
* (25.6 dB at 100 Hz, psrr bench, tt). Gate on out was tried first and left the stage at zero current.
* 1.5 times the first cut's width for the 1.5 times larger branch current
XDC m1 p5 d1 vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* 63 switched units beside D1
Xtrim vdd vss clamp vin d1 s1 t0 t1 t2 t3 t4 t5 varve_trim

* trim island clamp
* A bias unit into a pMOS diode holds clamp one VSG above vss, which keeps it quiet against
* the supply, and the pull-ups on the same well then run at that VSG.
XMK mkx pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK clamp pc mkx vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 times the unit's density, for a VSG low enough to leave the source and cascode room at 1.4 V
XDK vss vss clamp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* D2, diode through fb
* One trim unit against D1's eight. Four units left the zero-slope code past 63 (about
* 96 uV/C for each e-fold of the ratio), and one unit, with D6 below, puts the best code
* near 14 at tt.
XD2 out fb s2 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=2.4 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36

* cross-coupled pairs, D3 six units against three of D4
* Short, for a VGS low enough that VDS(D3) stays near 0.15 V. Six units hold VGS(D3) at
* the larger branch current, and L = 2.1 um gives VDS(D3) its last millivolt at fast.
XD3A s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3B s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3C s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3D s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3E s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3F s1 g3 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4A s2 g4 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4B s2 g4 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4C s2 g4 tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide and short for the lowest VSG, and the largest fall with temperature, which keeps VDS(D3) flat
* Five fingers of 16 um, as drawn. Narrower fingers raise VDS(D3) and leave less for the tail:
* ten of 8 um kept 23.0 mV on the tail at slow, against 25 mV (headroom bench).
XD5 vss s1 p5 p5 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74
* D6 at 0.8 of D5 takes back about 20 uV/C of the slope that one D2 unit adds, so the best
* code sits near the middle of the log range at tt (it only moves s2 and out)
* four fingers of 16 um, two on either side of D5
XD6 vss s2 p6 p6 sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* followers
* three bias units each, so VGS(F3) lifts the gate of D3 enough for a positive VDS
XF3A vdd p5 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3B vdd p5 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3C vdd p5 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4A vdd p6 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4B vdd p6 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4C vdd p6 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half a bias unit each, about 1 nA
* Kept whole: two 0.5/16 halves in parallel carry 17 % more at ss and took the tail at slow
* to 22.7 mV (headroom bench), against 25 mV.
XK3 g3 ng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK4 g4 ng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror, one unit to four
* 2 x 1 um units at low density keep m1 high enough for the D1 cascode at 1.4 V, slow
XM1A m1x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B m1x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1C m1x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2A m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2E m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2G m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2H m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2I m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2J m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2K m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2L m2x m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times the units' density, so M1 and M2 keep 0.15 V with the cascode body at vdd
XC1 m1 pc m1x vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC2 out pc m2x vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* D5 and D6 bias
* one bias unit each on pg, never copied from M1, so the stage has no zero-current state
* Each is two 1/16 halves in parallel, the same W/L and model bin as one 1/8 unit, so the
* layout can cross M3 with M4.
XM3A m3x pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B m3x pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4A m4x pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B m4x pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the unit's density
XC3 p5 pc m3x vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4 p6 pc m4x vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends varve_nstage
