* supply current of the whole circuit with test mode off, from the power-up transient
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* pins: code 32, test mode off
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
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

* A second core with no test path, on its own supply, shows the shift that
* the attached test path causes in VREF while it is off.
vsupply_quiet supply_quiet 0 pwl(0 0 10u {vdd})
rsupply_quiet supply_quiet vdd_quiet 1
xquiet vdd_quiet 0 vref_quiet vctat_quiet vptat1_quiet pg_quiet pin_low pin_low pin_low pin_low pin_low trim_high varve_core

.save v(vref) v(vref_quiet) i(vsupply)
.control
set num_threads=1
tran 1u 10m 0 20u
meas tran supply_a avg i(vsupply) from=8m to=10m
meas tran vref_v find v(vref) at=10m
meas tran vref_quiet_v find v(vref_quiet) at=10m
let path_shift_uv = (vref_v - vref_quiet_v) * 1e6
let supply_na = -supply_a * 1e9
echo "supply_na = $&supply_na"
echo "vref_v = $&vref_v"
echo "path_shift_uv = $&path_shift_uv"
.endc
.end
