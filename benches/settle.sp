* VREF settling after a 10 us supply ramp, mid code, and the start-up share after settling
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

* start-up share
* The core is simulated from its extraction, whose devices carry no names to probe, so
* the injector's and MN2's currents are read from copies of both devices in the bench,
* driven with the core's own node voltages. The copies load nothing in the core. The
* extraction names the injector's gate xstartup_hold, and signoff does not map the
* schematic's xstartup.hold onto it, so this bench runs only on the extraction.
brep_hold rep_hold 0 v=v(xtop.xcore.xstartup_hold)
brep_vctat rep_vctat 0 v=v(xtop.vctat)
vrep_inject rep_inject rep_vctat 0
xrep_inject rep_inject rep_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vrep_loop rep_loop rep_vctat 0
xrep_loop rep_loop rep_vctat 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The final value is taken at 100 ms. A tail that is still moving at 20 ms, such as
* a trim island discharging through its units' gates, would pass a reference taken
* there. The drift over the last 20 ms is printed to show that it is final.
.save v(vref) i(vrep_inject) i(vrep_loop)
.control
set num_threads=1
tran 2u 100m 0 20u
meas tran vref_5ms find v(vref) at=5.01m
meas tran vref_20ms find v(vref) at=20m
meas tran vref_80ms find v(vref) at=80m
meas tran vref_final find v(vref) at=100m
meas tran inject_a find i(vrep_inject) at=100m
meas tran loop_a find i(vrep_loop) at=100m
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
