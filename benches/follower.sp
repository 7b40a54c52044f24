* varve_buffer follower through varve_mux into the tester load

* supply
vsup vdd 0 {vdd}

* logic lines
* Each switched line is a hold level in series with a test-mode pulse (20 us to 420 us,
* 2 ns edges), so the DC and ac analyses after the transient raise the hold with alter.
* The edges keep the order of varve_ctrl: the keeper lets go and the enable rises at
* 20 us, the gate closes 5 ns later, and at 420 us the gate opens 5 ns before the
* keeper takes over and the enable falls.
ven_hold en_a 0 dc 0
ven_step en_drive en_a pwl(0 0 20u 0 20.002u {vdd} 420.005u {vdd} 420.007u 0)
ren en_drive en 1k
venb_top en_b_t 0 {vdd}
venb_hold en_b_t en_b_a dc 0
venb_step en_b_a en_b_drive pwl(0 0 20u 0 20.002u {vdd} 420.005u {vdd} 420.007u 0)
renb en_b_drive en_b 1k
vkeep_top keep_t 0 {vdd}
vkeep_hold keep_t keep_a dc 0
vkeep_step keep_a keep_drive pwl(0 0 20u 0 20.002u {vdd} 420.005u {vdd} 420.007u 0)
rkeep keep_drive hold 1k
vs0_hold s0_a 0 dc 0
vs0_step s0_drive s0_a pwl(0 0 20.005u 0 20.007u {vdd} 420u {vdd} 420.002u 0)
rs0 s0_drive s0 1k
vs0b_top s0b_t 0 {vdd}
vs0b_hold s0b_t s0b_a dc 0
vs0b_step s0b_a s0b_drive pwl(0 0 20.005u 0 20.007u {vdd} 420u {vdd} 420.002u 0)
rs0b s0b_drive s0b 1k
vs1_hold s1_drive 0 dc 0
rs1 s1_drive s1 1k
vs1b_hold s1b_drive 0 dc {vdd}
rs1b s1b_drive s1b 1k
vs2_hold s2_drive 0 dc 0
rs2 s2_drive s2 1k
vs2b_hold s2b_drive 0 dc {vdd}
rs2b s2b_drive s2b 1k

* core nodes behind their own source impedance
vvref vref_src 0 0.75
rvref vref_src vref 10meg
cvref vref 0 10p
vsense_ref vref vref_mux 0
vvctat vctat_src 0 0.25
rvctat vctat_src vctat 10meg
cvctat vctat 0 0.3p
vvptat vptat_src 0 0.55
rvptat vptat_src vptat1 10meg
cvptat vptat1 0 5p

* keeper, from one loop current on a copy of the core's pg diode
ipg pg 0 1.9n
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmux vdd 0 vref_mux vctat vptat1 inp s0 s0b s1 s1b s2 s2b varve_mux
xkeeper vdd 0 pg inp hold 0 varve_keeper
xbuf vdd 0 inp fb out en en_b varve_buffer
cwire_inp inp 0 5f

* loop closed at DC, broken only for the ac loop gain
vprobe fb out dc 0 ac 1

* tester load
cl out 0 100p
rl out 0 1meg

.control
set num_threads=1

* entering and leaving test mode on vref
tran 20n 600u
let error_abs = abs(v(out) - v(vref))
meas tran settle_time when error_abs=1m cross=last from=21u to=400u
let settle = (settle_time - 20.001u)*1e6
echo "settle_us = $&settle"
meas tran supply_current avg i(vsup) from=380u to=418u
let supply = -supply_current*1e6
echo "supply_ua = $&supply"
meas tran inp_charge integ i(vsense_ref) from=20u to=200u
meas tran inp_kept find v(inp) at=19u
let inp_cap = inp_charge/(0.75 - inp_kept)*1e12
echo "inp_cap_pf = $&inp_cap"
meas tran vref_before find v(vref) at=19u
meas tran vref_low min v(vref) from=20u to=60u
let entry_dip = (vref_before - vref_low)*1000
echo "vref_entry_dip_mv = $&entry_dip"
meas tran out_on find v(out) at=418u
meas tran vref_on find v(vref) at=418u
let tran_error = (out_on - vref_on)*1000
echo "tran_error_0v75_mv = $&tran_error"
meas tran vref_off find v(vref) at=422u
let exit_step = (vref_off - vref_on)*1000
echo "vref_exit_step_mv = $&exit_step"
meas tran inp_after_exit_v find v(inp) at=599u

* DC sweep through the vref gate
op
let logic_level = v(vdd)
set logic_high = $&logic_level
alter ven_hold dc = $logic_high
alter venb_hold dc = $logic_high
alter vkeep_hold dc = $logic_high
alter vs0_hold dc = $logic_high
alter vs0b_hold dc = $logic_high
dc vvref 0.2 0.9 5m
let error = (v(out) - v(vref))*1000
let worst = vecmax(abs(error))
echo "worst_error_mv = $&worst"
meas dc error_0v25_mv find error at=0.25
meas dc error_0v55_mv find error at=0.55
meas dc error_0v80_mv find error at=0.8

* each probe through its own gate
alter vvref dc = 0.8
op
let error_vref = abs(v(out) - v(vref))*1000
echo "error_vref_mv = $&error_vref"

alter vs0_hold dc = 0
alter vs0b_hold dc = 0
alter vs1_hold dc = $logic_high
alter vs1b_hold dc = 0
op
let error_vctat = abs(v(out) - v(vctat))*1000
echo "error_vctat_mv = $&error_vctat"

alter vs1_hold dc = 0
alter vs1b_hold dc = $logic_high
alter vs2_hold dc = $logic_high
alter vs2b_hold dc = 0
op
let error_vptat1 = abs(v(out) - v(vptat1))*1000
echo "error_vptat1_mv = $&error_vptat1"

* loop gain at 0.75 V
alter vs2_hold dc = 0
alter vs2b_hold dc = $logic_high
alter vs0_hold dc = $logic_high
alter vs0b_hold dc = $logic_high
alter vvref dc = 0.75
ac dec 10 1m 10
let loop_db = db(-v(out)/v(fb))
let loop_gain = loop_db[0]
echo "loop_gain_db = $&loop_gain"
.endc
.end
