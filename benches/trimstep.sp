* VREF after a trim code change, code 63 to 0 at 1 ms and back to 63 at 16 ms, test mode off
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

* The dc values put the code at 0 for the operating point, which gives the settled level
* after the first step. The transient starts from code 63, the settled level after the second.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vcode code 0 dc 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 16m 0 16.001m {vdd})
rtrim0 code trim0 1k
rtrim1 code trim1 1k
rtrim2 code trim2 1k
rtrim3 code trim3 1k
rtrim4 code trim4 1k
rtrim5 code trim5 1k
vlow pin_low 0 0
rprobe0 pin_low probe_sel0 1k
rprobe1 pin_low probe_sel1 1k
rtest pin_low test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top
ctester test_out 0 100p
rtester test_out 0 1meg

.save v(vref)
.control
set num_threads=1
option abstol=1e-15 itl1=2000
op
let vref_code0 = v(vref)
set vref_code0_s = "$&vref_code0"
option abstol=1e-12
tran 2u 31m 0 20u
meas tran vref_code63 find v(vref) at=0.99m
meas tran down_5ms find v(vref) at=6m
meas tran down_10ms find v(vref) at=11m
meas tran up_5ms find v(vref) at=21m
meas tran up_10ms find v(vref) at=26m
let step_mv = (vref_code63 - $vref_code0_s) * 1e3
let error_5ms_mv = max(abs(down_5ms - $vref_code0_s), abs(up_5ms - vref_code63)) * 1e3
let error_10ms_mv = max(abs(down_10ms - $vref_code0_s), abs(up_10ms - vref_code63)) * 1e3
echo "code_step_mv = $&step_mv"
echo "code_error_5ms_mv = $&error_5ms_mv"
echo "code_error_10ms_mv = $&error_10ms_mv"
.endc
.end
