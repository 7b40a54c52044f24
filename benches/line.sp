* line regulation of VREF over 1.4 to 1.95 V, mid code, test mode off
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

vsupply supply 0 dc {vdd}
rsupply supply vdd 1

rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 vdd trim5 1k
rprobe0 0 probe_sel0 1k
rprobe1 0 probe_sel1 1k
rtest 0 test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top

ctester test_out 0 100p
rtester test_out 0 1meg

.control
set num_threads=1
dc vsupply 1.4 1.95 0.05
* first and last points of the sweep: a find at the end value can fall just outside it
let last = length(v(vref)) - 1
let vref_low = v(vref)[0]
let vref_high = v(vref)[last]
let supply_low = v(supply)[0]
let supply_high = v(supply)[last]
if abs(supply_low - 1.4) > 1e-6 or abs(supply_high - 1.95) > 1e-6
  echo "the sweep ran from $&supply_low to $&supply_high V, no figures"
  quit 1
end
if vref_low < 0.5
  echo "VREF at 1.4 V is $&vref_low V, no figures"
  quit 1
end
let regulation_pct_per_v = abs(vref_high - vref_low) / ((vref_high + vref_low) / 2) / 0.55 * 100
echo "vref_low_v = $&vref_low"
echo "vref_high_v = $&vref_high"
echo "regulation_pct_per_v = $&regulation_pct_per_v"
.endc
.end
