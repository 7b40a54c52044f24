* varve_startup: start-up injection for varve_bias

.subckt varve_startup vdd vss vctat ng nc

* hold
* pMOS in accumulation with its well on hold, about 0.2 pF to vdd, 16 um wide to stand
* in the row of 16 um fingers. Every supply ramp lifts hold to within about 0.2 V of vdd,
* whatever state the loop was left in, and a power-down pulls it below vss, where the
* well junction stops it (1.24 V at ss, 1.4 V, 0 C after 1 ms off, schematic decks kept
* outside the project).
xmhold hold vdd hold hold sky130_fd_pr__pfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Leak at VGS = 0 from vdd. In DC, and under a ramp too slow for xmhold, only leakage
* sets hold, and this one lifts it against the off sense pair: 12 fA at 0.3 V at ss and
* 0 C, and 29 pA into the running sense at ff and 70 C (one-device decks kept outside
* the project).
xmleak vdd hold hold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense
* A unit on ng under a cascode on nc. ng is fed through a cascode on pc and nc from a
* source on pc, so while a power-down leaves pc near vdd and the loop starved, the sense
* stays off even with pg pulled low.
xmsensec hold nc sense vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsense sense ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection
* Follower into vctat, wide enough to lift it past its working level within tens of
* microseconds: 0.4 uA at 1.4 V and 5 uA at 1.95 V for 10 to 40 us after a ramp (ss and
* ff, schematic decks kept outside the project). Once hold is down it sits at VGS = -vctat.
xminject vdd hold vctat vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varve_startup
