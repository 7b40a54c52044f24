* output noise of VREF, mid code, test mode off
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
* KLU returns wrong .noise results, so the deck asks for the sparse solver. Keep
* the option on its own line: written on one line with gmin and abstol, it left
* the operating point failing at tt.
.option sparse
* abstol of 1 fA, as in the psrr bench. Without the room that itl1 gives Newton,
* gmin and source stepping failed at tt and the operating point was lost.
.option gmin=1e-15 abstol=1e-15 itl1=2000

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

* pins: code 32, probe 0, test mode off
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
* A loop left at zero current is silent, so a dead operating point gives no figures.
if vref_op_v < 0.5
  echo "operating point has VREF at $&vref_op_v V, no figures"
  quit 1
end

* spectrum, kept in the run folder
noise v(vref) vsupply dec 20 0.1 100k
setplot noise1
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum

* density at 100 Hz from a run at that frequency alone, which writes no
* integrated plot
noise v(vref) vsupply lin 1 100 100
let noise_100hz_nv = onoise_spectrum * 1e9
echo "noise_100hz_nv_per_rthz = $&noise_100hz_nv"

* The total of a noise run is the integral over its own sweep only.
noise v(vref) vsupply dec 20 0.1 10
let noise_lowband_uv = onoise_total * 1e6
echo "noise_0p1_10hz_uv_rms = $&noise_lowband_uv"
.endc
.end
