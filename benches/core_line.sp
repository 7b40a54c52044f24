* varve_core alone: line regulation of VREF over 1.4 to 1.95 V, mid code
* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* code 32: gate5 follows the supply, as a logic output on the same rail would
rgate5 vdd gate5 1k
vlow pin_low 0 0
rgate0 pin_low gate0 1k
rgate1 pin_low gate1 1k
rgate2 pin_low gate2 1k
rgate3 pin_low gate3 1k
rgate4 pin_low gate4 1k

xcore vdd 0 vref vctat vptat1 pg gate0 gate1 gate2 gate3 gate4 gate5 varve_core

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
