varve_bias and varve_startup: loop current, MR drive, VCTAT, supply rejection, open-loop sweep

* the core's children, as schematics
.include $ROOT/spice/varve_bias.spice
.include $ROOT/spice/varve_startup.spice

* abstol of 1 fA, because the default 1 pA accepts a false operating point of the core
* against its nanoampere branches
.option gmin=1e-15 abstol=1e-15

* supply: power-up, then down to 1.4 V and up to 1.95 V for line regulation
vsup vdd vss dc {vdd} ac 1 pwl(0 0 10u {vdd} 3.5m {vdd} 4m 1.4 5.5m 1.4 6m 1.95 7.5m 1.95)
vgnd vss 0 0
vblock vdd vddb 0

* closed loop under test
xbias vddb vss vctat vctat pg pc ng nc varve_bias
xstartup vddb vss vctat ng nc varve_startup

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

* Open loop: current in at vctat, fb held at vctat by a follower and its
* current read out. The sweep source sets log10 of the current in.
xopen vdd vss ovctat ofb opg opc ong onc varve_bias
vsweep sweep vss dc -12
bin vdd ovctat i=pow(10, v(sweep))
efollow ofbx vss ovctat vss 1
vfb ofb ofbx 0

.control
set num_threads=1
set tcorner = $temp

save v(vdd) v(vctat) v(pg) v(pc) v(ng) v(nc) v(xbias.mrg) v(xbias.mr10) i(vblock) i(vfb) v(sweep)
+ @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmr1.msky130_fd_pr__pfet_01v8[vth]
+ @m.xbias.xmr11.msky130_fd_pr__pfet_01v8[vth]

* VCTAT at both ends of the temperature range, from power-up
option temp=0
tran 2u 3.5m uic
meas tran vctat_cold find v(vctat) at=3.45m
let gap = v(pg) - v(pc)
meas tran pc_cold find gap at=3.45m
let gap = v(nc) - v(ng)
meas tran nc_cold find gap at=3.45m
set vcold = "$&vctat_cold"
set pccold = "$&pc_cold"
set nccold = "$&nc_cold"
option temp=70
tran 2u 3.5m uic
meas tran vctat_hot find v(vctat) at=3.45m
let gap = v(pg) - v(pc)
meas tran pc_hot find gap at=3.45m
let gap = v(nc) - v(ng)
meas tran nc_hot find gap at=3.45m
set vhot = "$&vctat_hot"
set pchot = "$&pc_hot"
set nchot = "$&nc_hot"
option temp=$tcorner

* PSRR of vctat at 100 Hz from the operating point, checked against the
* transient below
ac lin 1 100 100
let gain = mag(v(vctat))
set psrr_gain = "$&gain"
op
let vctat_op = v(vctat)
set vop = "$&vctat_op"

* open-loop sweep, 1 pA to 100 nA in tenths of a decade
dc vsweep -12 -7 0.1
let excess = i(vfb) - 10^v(sweep)
let n = length(excess)
let k = 1
let crossings = 0
let crossing_at = 0
while k < n
  if excess[k] * excess[k-1] < 0
    let crossings = crossings + 1
    let crossing_at = 10^v(sweep)[k]
  end
  let k = k + 1
end
set ncross = "$&crossings"
set cross_at = "$&crossing_at"
let gain_low = i(vfb)[0] / 10^v(sweep)[0]
set open_gain = "$&gain_low"

* power-up at the corner, then the supply steps for line regulation
tran 2u 7.5m uic
let iloop = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let vsg_mr = v(vdd) - v(xbias.mrg)
let ov_source = vsg_mr - abs(@m.xbias.xmr1.msky130_fd_pr__pfet_01v8[vth])
let ov_drain = v(xbias.mr10) - v(xbias.mrg) - abs(@m.xbias.xmr11.msky130_fd_pr__pfet_01v8[vth])
let pc_gap = v(pg) - v(pc)
let nc_gap = v(nc) - v(ng)
meas tran i_loop find iloop at=3.5m
meas tran i_block find i(vblock) at=3.5m
meas tran v_ctat find v(vctat) at=3.5m
meas tran v_ov find ov_source at=3.5m
meas tran v_ovd find ov_drain at=3.5m
meas tran v_pc find pc_gap at=3.5m
meas tran v_nc find nc_gap at=3.5m
meas tran vctat_low find v(vctat) at=5.5m
meas tran vctat_high find v(vctat) at=7.45m
meas tran iloop_low find iloop at=5.5m
meas tran iloop_high find iloop at=7.45m
meas tran t_start when iloop=0.5e-9 rise=1

let loop_current_na = i_loop * 1e9
let block_current_na = i_block * 1e9
let vctat_v = v_ctat
let mr_overdrive_mv = v_ov * 1000
let mr_overdrive_drain_mv = v_ovd * 1000
let pc_gaps = vector(3)
let pc_gaps[0] = $pccold
let pc_gaps[1] = v_pc
let pc_gaps[2] = $pchot
let nc_gaps = vector(3)
let nc_gaps[0] = $nccold
let nc_gaps[1] = v_nc
let nc_gaps[2] = $nchot
let pc_gap_min_mv = 1000 * vecmin(pc_gaps)
let pc_gap_max_mv = 1000 * vecmax(pc_gaps)
let nc_gap_min_mv = 1000 * vecmin(nc_gaps)
let nc_gap_max_mv = 1000 * vecmax(nc_gaps)
let vctat_slope_uv_per_c = ($vhot - $vcold) / 70 * 1e6
let vctat_line_pct_per_v = 100 * (vctat_high - vctat_low) / vctat_low / 0.55
let loop_line_pct_per_v = 100 * (iloop_high - iloop_low) / iloop_low / 0.55
let start_us = t_start * 1e6
let crossings = $ncross
let crossing_na = $cross_at * 1e9
let open_gain_1pa = $open_gain

* PSRR counts only where the operating point agrees with the transient
let op_error_mv = 1000 * abs($vop - v_ctat)
let vctat_psrr_100hz_db = -20 * log10($psrr_gain)
if op_error_mv > 2
  let vctat_psrr_100hz_db = 0
end

echo "loop_current_na = $&loop_current_na"
echo "block_current_na = $&block_current_na"
echo "mr_overdrive_mv = $&mr_overdrive_mv"
echo "mr_overdrive_drain_mv = $&mr_overdrive_drain_mv"
echo "vctat_v = $&vctat_v"
echo "vctat_slope_uv_per_c = $&vctat_slope_uv_per_c"
echo "vctat_line_pct_per_v = $&vctat_line_pct_per_v"
echo "loop_line_pct_per_v = $&loop_line_pct_per_v"
echo "vctat_psrr_100hz_db = $&vctat_psrr_100hz_db"
echo "op_error_mv = $&op_error_mv"
echo "pc_gap_min_mv = $&pc_gap_min_mv"
echo "pc_gap_max_mv = $&pc_gap_max_mv"
echo "nc_gap_min_mv = $&nc_gap_min_mv"
echo "nc_gap_max_mv = $&nc_gap_max_mv"
echo "crossings = $&crossings"
echo "crossing_na = $&crossing_na"
echo "open_gain_1pa = $&open_gain_1pa"
echo "start_us = $&start_us"
.endc
.end
