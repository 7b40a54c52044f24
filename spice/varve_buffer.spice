* varve_buffer: test pin follower

.subckt varve_buffer vdd vss inp fb out en en_b

* reference current
* Five 0.42/16 devices in series stand for one long device, because the kit's bins
* stop at L = 20 and the 0.42/20 nfet returns NaN at ss. Only the bottom gate is on en,
* so no node between them floats when the buffer is off.
XB0A vbp vdd r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode stack, sets the reference current
XB0B r1 vdd r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode stack
XB0C r2 vdd r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode stack
XB0D r3 vdd r4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode stack
XB0E r4 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable switch, same size as the stack
XB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sixteenth of XP3

* tail bias
XB3A vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, large area for matching
XB3B vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the tail

* cascode bias
XB5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small copy, tens of nA
XB4 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, leaves XNA and XNB about 0.2 V
XB7 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three tails into XB6
XB6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, leaves the XP units about 0.2 V

* input pair
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion, 7 um2 bounds the charge on inp
XM2 x2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as XM1
XT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, saturated with under 0.1 V

* folded cascode
XP1A x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, three against two in the tail
XP1B x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XP1C x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XP2A x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, three against two in the tail
XP2B x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XP2C x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit
XPC1 o1 vbpc x1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low VSG
XPC2 mg vbpc x2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XPC1
XNC1 o1 vbnc nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the mirror its VDS
XNC2 mg vbnc na vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNC1
XNA na mg vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching and output resistance
XNB nb mg vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XNA

* output stage
XP3 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ sources the 0.9 uA that 1 MOhm takes at 0.9 V, with margin at slow
XN3 out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for gm, puts the 100 pF pole well above unity gain
XCC out o1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, sets unity gain against the pair's gm

* off clamps
* x1 and x2 are held at vdd as well, so the pair's drains barely move when en rises
* and XM1's gate-drain overlap puts little charge onto inp and the probed node.
XK1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK3 vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK4 vbnc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK5 mg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK6 o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK7 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high
XK8 x2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, L 0.5 for low leakage while en is high

.ends
