* varve_core alone: supply rejection of VREF at mid code, gates held by 1 kOhm
.option gmin=1e-15 abstol=1e-15

vsupply supply 0 dc {vdd} ac 1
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
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
if vref_op_v < 0.5
  echo "operating point has VREF at $&vref_op_v V, no figures"
  quit 1
end
ac dec 20 1 10meg
let gain = abs(v(vref))
meas ac gain_100hz find gain at=100
meas ac gain_1mhz find gain at=1meg
let psrr_100hz_db = -20 * log10(gain_100hz)
let psrr_1mhz_db = -20 * log10(gain_1mhz)
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
