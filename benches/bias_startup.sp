varve_startup: power-up of varve_bias from a fast and a slow supply ramp

* the core's children, as schematics
.include $ROOT/spice/varve_bias.spice
.include $ROOT/spice/varve_startup.spice

.option gmin=1e-15
.csparam vddc={vdd}

vsup vdd vss pwl(0 0 10u {vdd})
vgnd vss 0 0

xbias vdd vss vctat vctat pg pc ng nc varve_bias
xstartup vdd vss vctat ng nc varve_startup

* Bias line loads as the core presents them, W=1 L=8 each. Drains and
* cascode sources sit where the stages hold them, and follow the supply.
xlpg1 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg2 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg3 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg4 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg5 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg6 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg7 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg8 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg9 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg10 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg11 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg12 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg13 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg14 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg15 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg16 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg17 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg18 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg19 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpg20 lpgd pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc1 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc2 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc3 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc4 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc5 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc6 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc7 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpc8 lpcd pc lpcs vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng1 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng2 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng3 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng4 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng5 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng6 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng7 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng8 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng9 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng10 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng11 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng12 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng13 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng14 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlng15 lngd ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc1 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc2 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc3 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc4 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc5 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc6 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc7 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnc8 lncd nc lncs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
blpgd lpgd vss v=max(v(vdd)-0.25, 0)
blpcs lpcs vss v=max(v(vdd)-0.2, 0)
blpcd lpcd vss v=min(v(vdd), 0.6)
blngd lngd vss v=min(v(vdd), 0.25)
blncs lncs vss v=min(v(vdd), 0.2)
blncd lncd vss v=min(v(vdd), 0.9)

* first PTAT stage input (about 300 fF) on a 5 nA tail, and one off mux gate
xlin vss vctat lins lins sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
blin vdd lins i=5n*min(v(vdd)/1.4, 1)
xlmuxn lmux vss vctat vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmuxp lmux vdd vctat vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
clmux lmux vss 200f

.control
set num_threads=1
save v(vdd) v(vctat) v(xstartup.hold) @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xstartup.xminject.msky130_fd_pr__nfet_01v8_lvt[id]

* 10 us ramp
tran 2u 5m uic
let iloop = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let iinject = @m.xstartup.xminject.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran fast_loop find iloop at=4.95m
meas tran fast_inject find iinject at=4.95m
meas tran fast_vctat find v(vctat) at=4.95m
meas tran fast_hold find v(xstartup.hold) at=4.95m
let error = abs(iloop / fast_loop - 1)
meas tran fast_settle when error=0.01 cross=last
set loop_fast = "$&fast_loop"
set share_fast = "$&fast_inject"
set settle_fast = "$&fast_settle"
set vctat_fast = "$&fast_vctat"
set hold_fast = "$&fast_hold"

* 1 ms ramp
alter @vsup[pwl] = [ 0 0 1m $&vddc ]
tran 2u 6m uic
let iloop = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let iinject = @m.xstartup.xminject.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran slow_loop find iloop at=5.95m
meas tran slow_inject find iinject at=5.95m
let error = abs(iloop / slow_loop - 1)
meas tran slow_settle when error=0.01 cross=last

let loop_current_na = $loop_fast * 1e9
let vctat_v = $vctat_fast
let hold_mv = $hold_fast * 1e3
let startup_share_pct = 100 * abs($share_fast) / $loop_fast
let startup_share_slow_ramp_pct = 100 * abs(slow_inject) / slow_loop
let loop_settle_us = $settle_fast * 1e6
let loop_settle_slow_ramp_us = slow_settle * 1e6
let slow_ramp_mismatch_pct = 100 * abs(slow_loop / $loop_fast - 1)
echo "loop_current_na = $&loop_current_na"
echo "vctat_v = $&vctat_v"
echo "hold_mv = $&hold_mv"
echo "startup_share_pct = $&startup_share_pct"
echo "startup_share_slow_ramp_pct = $&startup_share_slow_ramp_pct"
echo "loop_settle_us = $&loop_settle_us"
echo "loop_settle_slow_ramp_us = $&loop_settle_slow_ramp_us"
echo "slow_ramp_mismatch_pct = $&slow_ramp_mismatch_pct"
.endc
.end
