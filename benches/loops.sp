* varve stages loop gain and phase margin, mid code
* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

Vdd vdd 0 {vdd}

* test path off on the probed nodes: every select low, follower disabled
Vsel_high sel_high 0 {vdd}

* mid code 32, logic levels through the control block's output resistance
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdd 1k

.include $ROOT/spice/varve_bias.spice
.include $ROOT/spice/varve_startup.spice
.include $ROOT/spice/varve_pstage.spice
.include $ROOT/spice/varve_trim.spice
.include $ROOT/spice/varve_nstage.spice

* The 1e12 H inductor keeps each broken loop closed at DC and open in the AC run, and the 1 F capacitor injects at fb.

* copy 1: stage 1 loop broken between out and fb
Xbias1 vdd 0 vctat1 vctat1 pg1 pc1 ng1 nc1 varve_bias
Xstart1 vdd 0 vctat1 ng1 nc1 varve_startup
XA1 vdd 0 vctat1 vptat1a fb1 pg1 ng1 nc1 varve_pstage
XA2 vdd 0 vptat1a vrefa vrefa pg1 pc1 ng1 t0 t1 t2 t3 t4 t5 varve_nstage
XCa vrefa 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XMa vdd 0 vrefa vctat1 vptat1a muxa 0 sel_high 0 sel_high 0 sel_high varve_mux
XFa vdd 0 muxa outa outa 0 sel_high varve_buffer
Lbreak1 vptat1a fb1 1e12
Cinj1 inj1 fb1 1
Vinj1 inj1 0 dc 0 ac 1

* copy 2: stage 2 loop broken between out and fb
Xbias2 vdd 0 vctat2 vctat2 pg2 pc2 ng2 nc2 varve_bias
Xstart2 vdd 0 vctat2 ng2 nc2 varve_startup
XB1 vdd 0 vctat2 vptat1b vptat1b pg2 ng2 nc2 varve_pstage
XB2 vdd 0 vptat1b vrefb fb2 pg2 pc2 ng2 t0 t1 t2 t3 t4 t5 varve_nstage
XCb vrefb 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XMb vdd 0 vrefb vctat2 vptat1b muxb 0 sel_high 0 sel_high 0 sel_high varve_mux
XFb vdd 0 muxb outb outb 0 sel_high varve_buffer
Lbreak2 vrefb fb2 1e12
Cinj2 inj2 fb2 1
Vinj2 inj2 0 dc 0 ac 1

.control
set num_threads=1
op
let vptat1_v = v(vptat1a)
let vref_v = v(vrefb)
echo vptat1_v = $&vptat1_v
echo vref_v = $&vref_v

ac dec 20 0.1 10meg
let loop1 = -v(vptat1a)/v(fb1)
let loop2 = -v(vrefb)/v(fb2)
let mag1 = db(loop1)
let mag2 = db(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac stage1_ugf_hz when mag1=0
meas ac stage2_ugf_hz when mag2=0
meas ac stage1_phase find phase1 at=stage1_ugf_hz
meas ac stage2_phase find phase2 at=stage2_ugf_hz
meas ac stage1_dc_gain_db find mag1 at=0.1
meas ac stage2_dc_gain_db find mag2 at=0.1
let stage1_pm_deg = 180 + stage1_phase
let stage2_pm_deg = 180 + stage2_phase
echo stage1_pm_deg = $&stage1_pm_deg
echo stage2_pm_deg = $&stage2_pm_deg
.endc
.end
