* supply rejection at VREF, mid code, test mode off
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

* pins follow the supply, as logic outputs on the same rail would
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
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
* A loop left at zero current would reject the supply perfectly, so an
* operating point off the working range ends the run without figures.
if vref_op_v < 0.5
  echo "operating point has VREF at $&vref_op_v V, no figures"
  quit 1
end
ac dec 20 1 10meg
let gain = abs(v(vref))
set wr_singlescale
wrdata psrr_ac.txt gain
meas ac gain_100hz find gain at=100
meas ac gain_1mhz find gain at=1meg
let psrr_100hz_db = -20 * log10(gain_100hz)
let psrr_1mhz_db = -20 * log10(gain_1mhz)
echo "psrr_100hz_db = $&psrr_100hz_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"
.endc
.end
