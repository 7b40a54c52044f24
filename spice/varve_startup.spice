* varve_startup: start-up injection for varve_bias

.subckt varve_startup vdd vss vctat pg

* sense
* unit on pg, holds the injector off with up to one unit current
xmsense hold pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pull-down from leakage alone, with the gate on vss. W/L=2 leaks 6 fA,
* far above the off sense device, at ss and 0 C, and 2 pA at ff and 70 C
* (bias_startup bench at slow, 0 C and at fast, 70 C). This is too weak
* to restart a loop that collapses long after power-up in the cold.
* At power-up the gate capacitor below already holds hold low.
xmleak hold vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor, holds hold near vss while the supply ramps
xmhold vss hold vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* injection
* long device limits the kick into vctat
xminject vctat hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends varve_startup
