* varve_mux: probe select onto the test buffer input

.subckt varve_mux vdd vss vref vctat vptat1 out s0 s0b s1 s1b s2 s2b

* vref gate
Xn0 vref s0 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, so its channel puts the least charge on the probed node, L 0.5 for low off leakage
Xp0 vref s0b out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low off leakage, small charge on out

* vctat gate
Xn1 vctat s1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, so its channel puts the least charge on the probed node, L 0.5 for low off leakage
Xp1 vctat s1b out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low off leakage, small charge on out

* vptat1 gate
Xn2 vptat1 s2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest, so its channel puts the least charge on the probed node, L 0.5 for low off leakage
Xp2 vptat1 s2b out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for low off leakage, small charge on out

.ends
