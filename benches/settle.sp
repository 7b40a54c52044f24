* VREF settling after a 10 us supply ramp, mid code, and the start-up share after settling
.include spice/varve_nstage.spice
.include spice/varve_core.spice
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear
.param ramp=10u

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* pins: code 32, test mode off
vtrim_high trim_high 0 pwl(0 0 {ramp} {vdd})
vlow pin_low 0 0
rtrim0 pin_low trim0 1k
rtrim1 pin_low trim1 1k
rtrim2 pin_low trim2 1k
rtrim3 pin_low trim3 1k
rtrim4 pin_low trim4 1k
rtrim5 trim_high trim5 1k
rprobe0 pin_low probe_sel0 1k
rprobe1 pin_low probe_sel1 1k
rtest pin_low test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top

ctester test_out 0 100p
rtester test_out 0 1meg

* The final value is taken at 100 ms. A tail that is still moving at 20 ms, such as
* a trim island discharging through its units' gates, would pass a reference taken
* there. The drift over the last 20 ms is printed to show that it is final.
.save v(vref) @m.xtop.xcore.xstartup.xminject.msky130_fd_pr__pfet_01v8[id] @m.xtop.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 2u 100m 0 20u
meas tran vref_5ms find v(vref) at=5.01m
meas tran vref_20ms find v(vref) at=20m
meas tran vref_80ms find v(vref) at=80m
meas tran vref_final find v(vref) at=100m
meas tran inject_a find @m.xtop.xcore.xstartup.xminject.msky130_fd_pr__pfet_01v8[id] at=100m
meas tran loop_a find @m.xtop.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] at=100m
let error_pct = abs(vref_5ms - vref_final) / vref_final * 100
let drift_uv = abs(vref_final - vref_80ms) * 1e6
let tail_uv = abs(vref_final - vref_20ms) * 1e6
let startup_share_pct = abs(inject_a) / abs(loop_a) * 100
echo "error_pct = $&error_pct"
echo "vref_final_v = $&vref_final"
echo "final_drift_uv = $&drift_uv"
echo "tail_after_20ms_uv = $&tail_uv"
echo "startup_share_pct = $&startup_share_pct"
.endc
.end
