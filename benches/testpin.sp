* test pin against each probed node into the tester load, mid code
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* pins: code 32; test mode from 6 ms on probe 0, then probe 1 at 9 ms and probe 2 at 12 ms
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
vlow pin_low 0 0
vtest test_drive 0 pwl(0 0 6m 0 6.00001m {vdd})
vsel0 sel0_drive 0 pwl(0 0 9m 0 9.00001m {vdd} 12m {vdd} 12.00001m 0)
vsel1 sel1_drive 0 pwl(0 0 12m 0 12.00001m {vdd})
rtrim0 pin_low trim0 1k
rtrim1 pin_low trim1 1k
rtrim2 pin_low trim2 1k
rtrim3 pin_low trim3 1k
rtrim4 pin_low trim4 1k
rtrim5 trim_high trim5 1k
rprobe0 sel0_drive probe_sel0 1k
rprobe1 sel1_drive probe_sel1 1k
rtest test_drive test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top

ctester test_out 0 100p
rtester test_out 0 1meg

.save v(vref) v(xtop.vctat) v(xtop.vptat1) v(test_out)
.control
set num_threads=1
tran 2u 15m 0 20u
meas tran pin0 find v(test_out) at=8.99m
meas tran node0 find v(vref) at=8.99m
meas tran pin1 find v(test_out) at=11.99m
meas tran node1 find v(xtop.vctat) at=11.99m
meas tran pin2 find v(test_out) at=14.99m
meas tran node2 find v(xtop.vptat1) at=14.99m
let vref_error_mv = (pin0 - node0) * 1e3
let vctat_error_mv = (pin1 - node1) * 1e3
let vptat1_error_mv = (pin2 - node2) * 1e3
let error_mv = max(abs(vref_error_mv), max(abs(vctat_error_mv), abs(vptat1_error_mv)))
echo "vref_error_mv = $&vref_error_mv"
echo "vctat_error_mv = $&vctat_error_mv"
echo "vptat1_error_mv = $&vptat1_error_mv"
echo "error_mv = $&error_mv"
.endc
.end
