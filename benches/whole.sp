* whole circuit at mid code: power-up, idle current, then the test pin on VREF
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

* supply from 0 in 10 us through 1 Ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* pins: code 32, probe 0, test mode entered at 8 ms
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
vlow pin_low 0 0
vtest test_drive 0 pwl(0 0 8m 0 8.00001m {vdd})
rtrim0 pin_low trim0 1k
rtrim1 pin_low trim1 1k
rtrim2 pin_low trim2 1k
rtrim3 pin_low trim3 1k
rtrim4 pin_low trim4 1k
rtrim5 trim_high trim5 1k
rprobe0 pin_low probe_sel0 1k
rprobe1 pin_low probe_sel1 1k
rtest test_drive test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top

* tester
ctester test_out 0 100p
rtester test_out 0 1meg

.save v(vref) v(test_out) i(vsupply)
.control
set num_threads=1
tran 1u 10m 0 20u
meas tran vref_v find v(vref) at=7.9m
meas tran supply_a avg i(vsupply) from=7m to=7.9m
meas tran pin_v find v(test_out) at=9.9m
meas tran vref_test_v find v(vref) at=9.9m
let supply_na = -supply_a * 1e9
let pin_error_mv = (pin_v - vref_test_v) * 1e3
echo "vref_v = $&vref_v"
echo "supply_na = $&supply_na"
echo "testpin_v = $&pin_v"
echo "testpin_error_mv = $&pin_error_mv"
.endc
.end
