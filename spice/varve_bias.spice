* varve_bias: nano-ampere current reference, VCTAT and bias lines

* fb is the drain of the loop's pMOS side and must be tied to vctat by the
* level above. A testbench can leave it apart to sweep the open loop.
.subckt varve_bias vdd vss vctat fb pg pc ng nc

* unit side of the loop
* unit pMOS, defines pg for every current source in the core
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit cascode, keeps MN1 at about 0.2 V so it matches MN2 over supply
xmnc1 pg nc n1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same device as MN2, so both loop branches carry one current
xmn1 n1 vctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degenerated side of the loop
* MR, 11 x 20 um in series, sized for 1.94 nA at tt with 77 mV across it
* (bias bench, tt)
xmr1 mr1 mrg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2 mr2 mrg mr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 mr3 mrg mr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 mr4 mrg mr3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr5 mr5 mrg mr4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr6 mr6 mrg mr5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr7 mr7 mrg mr6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr8 mr8 mrg mr7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr9 mr9 mrg mr8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr10 mr10 mrg mr9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr11 s2 mrg mr10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MP2, four units against MP1, body on its own source to avoid body effect
xmp2a d2 pg s2 s2 sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2b d2 pg s2 s2 sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2c d2 pg s2 s2 sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2d d2 pg s2 s2 sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide cascode, its low VSG leaves MP2 room after MR's drop
xmpc2 fb pc d2 vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MN2, eight units so that VCTAT sits at 0.335 V (bias bench, tt)
xmn2 vctat vctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MR gate drive
* Long diode in strong inversion at twice the loop current. Its VSG tracks
* MR's threshold and not the supply, and it gives MR 222 mV of overdrive
* (bias bench, slow).
xmpd1 mpd1 mrg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2 mpd2 mrg mpd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd3 mpd3 mrg mpd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd4 mpd4 mrg mpd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd5 mpd5 mrg mpd4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd6 mpd6 mrg mpd5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd7 mpd7 mrg mpd6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd8 mpd8 mrg mpd7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd9 mpd9 mrg mpd8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd10 mrg mrg mpd9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The sink must be cascoded. Bare, its drain follows vdd, and its output
* conductance then moves the loop current more than everything else does.
xmncd mrg nc nd vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two copies of MN2
xmnda nd vctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndb nd vctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pMOS cascode line
* copy of MN2, no cascode because pc sits only 0.3 V above vss at slow
xmnp pc vctat vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 210 um of W=1 in series, about 30 times weaker than the unit, so pc
* sits 0.2 V below pg
xmpp1 mpp1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp2 mpp2 pc mpp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp3 mpp3 pc mpp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp4 mpp4 pc mpp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp5 mpp5 pc mpp4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp6 mpp6 pc mpp5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp7 mpp7 pc mpp6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp8 mpp8 pc mpp7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp9 mpp9 pc mpp8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp10 mpp10 pc mpp9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp11 pc pc mpp10 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nMOS cascode line
* The source copies the pc diode and not pg. Fed from pg, nc would wait
* for MN1, whose cascode waits for nc, and the loop would never start.
xmpn1 mpn1 pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn2 mpn2 pc mpn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn3 mpn3 pc mpn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn4 mpn4 pc mpn3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn5 mpn5 pc mpn4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn6 mpn6 pc mpn5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn7 mpn7 pc mpn6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn8 mpn8 pc mpn7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn9 mpn9 pc mpn8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn10 mpn10 pc mpn9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn11 nc pc mpn10 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 300 um of W=0.6 in series lifts nc 0.2 V above ng. W=0.42 is avoided
* because its long-channel ss model gives no solution at zero bias.
xmnn1 mnn1 nc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn2 mnn2 nc mnn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn3 mnn3 nc mnn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn4 mnn4 nc mnn3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn5 mnn5 nc mnn4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn6 mnn6 nc mnn5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn7 mnn7 nc mnn6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn8 mnn8 nc mnn7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn9 mnn9 nc mnn8 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn10 mnn10 nc mnn9 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn11 mnn11 nc mnn10 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn12 mnn12 nc mnn11 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn13 mnn13 nc mnn12 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn14 mnn14 nc mnn13 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmnn15 nc nc mnn14 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* nMOS gate line
* unit source and cascode, so ng carries exactly what a pg device does
xmpg ngs pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcg ng pc ngs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit nMOS diode
xmng ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varve_bias
