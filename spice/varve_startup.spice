* varve_startup: start-up injection for varve_bias

.subckt varve_startup vdd vss vctat ng nc

* hold
* pMOS in accumulation with its well on hold, about 0.2 pF to vdd. Every supply ramp
* lifts hold to within about 0.1 V of vdd, whatever state the loop was left in, and a
* power-down pulls it below vss, where the well junction stops it.
xmhold hold vdd hold hold sky130_fd_pr__pfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Leak at VGS = 0 from vdd. In DC, and under a ramp too slow for xmhold, only leakage
* sets hold, and this one lifts it against the off sense pair: 12 fA at 0.3 V at ss and
* 0 C, and 29 pA into the running sense at ff and 70 C.
xmleak vdd hold hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense
* A unit on ng under a cascode on nc. Both lines are fed through the pc cascodes, so a
* loop left starved by a power-down, with pg low and pc near vdd, leaves the injection on.
xmsensec hold nc sense vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense sense ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection
* Follower into vctat. It gives 0.4 uA at 1.4 V and 5 uA at 1.95 V for 10 to 40 us
* after a ramp (restart trials, ss and ff), and sits at VGS = -vctat once hold is down.
xminject vdd hold vctat vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varve_startup
