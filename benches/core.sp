* varve_core alone: VREF at mid code and supply current after power-up
.option gmin=1e-15 method=gear

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* trim gates through 1 kOhm, code 32
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
vlow pin_low 0 0
rgate0 pin_low gate0 1k
rgate1 pin_low gate1 1k
rgate2 pin_low gate2 1k
rgate3 pin_low gate3 1k
rgate4 pin_low gate4 1k
rgate5 trim_high gate5 1k

xcore vdd 0 vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5 varve_core

.save v(vref) v(vctat) v(vptat1) i(vsupply)
.control
set num_threads=1
tran 1u 10m 0 20u
meas tran supply_avg avg i(vsupply) from=8m to=10m
meas tran vref_end find v(vref) at=10m
meas tran vctat_end find v(vctat) at=10m
meas tran vptat1_end find v(vptat1) at=10m
let supply_na = -supply_avg * 1e9
echo "vref_v = $&vref_end"
echo "vctat_v = $&vctat_end"
echo "vptat1_v = $&vptat1_end"
echo "supply_na = $&supply_na"
.endc
.end
