* supply current of the whole circuit with test mode off, at its operating point
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15

vsupply supply 0 {vdd}
rsupply supply vdd 1

* pins: code 32, test mode off
vtrim_high trim_high 0 {vdd}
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
vsupply_quiet supply_quiet 0 {vdd}
rsupply_quiet supply_quiet vdd_quiet 1
xquiet vdd_quiet 0 vref_quiet vctat_quiet vptat1_quiet pg_quiet pin_low pin_low pin_low pin_low pin_low trim_high varve_core

* The quiescent current is a DC figure, so it is read at the operating point (a transient
* to 10 ms read the same current from 8 to 10 ms, and took minutes). The operating point is
* solved with abstol 1 fA, since the default 1 pA once accepted a dead state of the core
* (VREF 0.8 mV), whose current would pass a maximum: a point where either VREF is not
* between 0.45 V and 0.2 V under the supply prints no figure, and the rows fail.
.control
set num_threads=1
option abstol=1e-15 itl1=2000
op
let supply_na = -i(vsupply) * 1e9
let path_shift_uv = (v(vref) - v(vref_quiet)) * 1e6
let vref_v = v(vref)
let vref_quiet_v = v(vref_quiet)
let working = vref_v gt 0.45 and vref_v lt v(vdd) - 0.2 and vref_quiet_v gt 0.45 and vref_quiet_v lt v(vdd_quiet) - 0.2
echo "vref_v = $&vref_v"
echo "vref_quiet_v = $&vref_quiet_v"
if working
  echo "supply_na = $&supply_na"
  echo "path_shift_uv = $&path_shift_uv"
else
  echo "current: VREF $&vref_v V or the quiet core's $&vref_quiet_v V is not a working point"
end
.endc
.end
