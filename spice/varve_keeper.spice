* varve_keeper: holds the follower input near its next probe's level while the test path is off

.subckt varve_keeper vdd vss pg out hold_low hold_high

* low level, about 80 mV above VCTAT, for VCTAT and VREF
XKSL low pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit on pg, one loop current
XKDL low low vss vss sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 0.15 of MN2's
XKCL low vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, so the charge that out brings back from a probe barely moves the level

* high level, about 210 mV above VCTAT, near VPTAT1
* Four 0.6/20 devices in series stand for one 0.6/80 diode, a density 20 times that
* of XKDL, so the step above the low level is PTAT like VPTAT1's own.
XKSH high pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit on pg, one loop current
XKDHA high high h1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series diode
XKDHB h1 high h2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series diode
XKDHC h2 high h3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series diode
XKDHD h3 high vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series diode
XKCH high vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ same as XKCL

* switches
XKWL low hold_low out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold to pass the high level at 1.4 V, smallest channel for least charge on out when it lets go
XKWH high hold_high out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XKWL

.ends varve_keeper
