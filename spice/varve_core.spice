* varve_core: bias loop, start-up, both PTAT stages and the VREF capacitor
.subckt varve_core vdd vss vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5

xbias vdd vss vctat vctat pg pc ng nc varve_bias
xstartup vdd vss vctat ng nc varve_startup
xstage1 vdd vss vctat vptat1 vptat1 pg ng nc varve_pstage
xstage2 vdd vss vptat1 vref vref pg pc ng gate0 gate1 gate2 gate3 gate4 gate5 varve_nstage

* 71 um square, about 10 pF, top plate on vref
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71

.ends varve_core
