* VREF settling after a 10 us supply ramp, mid code, from discharged nodes and after a power-down
* The settled state is the operating point at the full supply.
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear
.param ramp=10u
.csparam vddc={vdd}
.csparam ramp_c={ramp}

* The dc values hold the supply and trim5 at their final level in the operating point;
* the transient starts from 0 V on the ramp.
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* pins: code 32, test mode off
vtrim_high trim_high 0 dc {vdd} pwl(0 0 {ramp} {vdd})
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

* start-up share
* The core is simulated from its extraction, whose devices carry no names to probe, so
* the injector's and MN2's currents are read from copies of both devices in the bench,
* driven with the core's own node voltages. The copies load nothing in the core. The
* extraction names the injector's gate xstartup_hold, and signoff does not map the
* schematic's xstartup.hold onto it, so this bench runs only on the extraction.
brep_vdd rep_vdd 0 v=v(vdd)
brep_hold rep_hold 0 v=v(xtop.xcore.xstartup_hold)
brep_vctat rep_vctat 0 v=v(xtop.vctat)
vrep_inject rep_inject rep_vctat 0
xrep_inject rep_vdd rep_hold rep_inject 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrep_loop rep_loop rep_vctat 0
xrep_loop rep_loop rep_vctat 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The final value is the operating point at the full supply, not a point late in the
* transient: a tail that is still moving at 20 ms, such as a trim island discharging
* through its units' gates, would pass a reference taken there. The operating point is
* solved with abstol 1 fA, since the default 1 pA once accepted a dead state of the core
* (VREF 0.8 mV); a dead or false state fails the settling row by its size, and the node
* order is printed beside it.
.save v(vref) v(xtop.vctat) v(xtop.vptat1) i(vrep_inject) i(vrep_loop)
.control
set num_threads=1
option abstol=1e-15 itl1=2000
op
let vref_op = v(vref)
let vctat_op = v(xtop.vctat)
let vptat1_op = v(xtop.vptat1)
let share_op = abs(i(vrep_inject)) / abs(i(vrep_loop)) * 100
set vref_final_s = "$&vref_op"
set share_s = "$&share_op"
echo "vref_final_v = $&vref_op"
echo "vctat_final_v = $&vctat_op"
echo "vptat1_final_v = $&vptat1_op"
* A ramp from 0 V at 70 C took steps of a picosecond with the default vntol of 1 uV,
* and a run at slow took 30 minutes. 10 uV moved the figures at slow by under 0.001 %.
option abstol=1e-12 vntol=1e-5

* start from discharged nodes
tran 2u 5.2m 0 20u
meas tran vref_5ms find v(vref) at=5.01m
meas tran vref_4ms find v(vref) at=4m
let error_cold_pct = abs(vref_5ms - $vref_final_s) / $vref_final_s * 100
let drift_uv = abs(vref_5ms - vref_4ms) * 1e6
echo "error_cold_pct = $&error_cold_pct"
echo "drift_4_to_5ms_uv = $&drift_uv"

* Restarts. The transient starts from the settled state at the full supply, the supply
* falls to 0 V in 10 us, stays off, and returns in 10 us; VREF is read 5 ms after the
* ramp's end. Nodes that keep their charge while the supply is off must not stop the
* bias loop from starting again. The step limit is 200 us here, which read the 1 ms
* restart within 0.0013 % of a 20 us limit at ss, 1.4 V, 0 C and ff, 1.95 V, 70 C (schematic
* core, decks kept outside the project). Times go through strings, because a vector does
* not outlive the plot that made it.
set worst_s = "$&error_cold_pct"
set before_s = 0
foreach off 1m 100m
  let t_down = 100u
  let t_off = t_down + ramp_c
  let t_on = t_off + $off
  let t_up = t_on + ramp_c
  let t_read = t_up + 5m
  let t_stop = t_read + 0.2m
  set t_down_s = "$&t_down"
  set t_read_s = "$&t_read"
  alter @vsupply[pwl] = [ 0 $&vddc $&t_down $&vddc $&t_off 0 $&t_on 0 $&t_up $&vddc ]
  alter @vtrim_high[pwl] = [ 0 $&vddc $&t_down $&vddc $&t_off 0 $&t_on 0 $&t_up $&vddc ]
  tran 2u $&t_stop 0 200u
  meas tran vref_down find v(vref) at=$t_down_s
  meas tran vref_read find v(vref) at=$t_read_s
  let before_uv = abs(vref_down - $vref_final_s) * 1e6
  let restart_pct = abs(vref_read - $vref_final_s) / $vref_final_s * 100
  echo "restart_{$off}s_before_uv = $&before_uv"
  echo "restart_{$off}s_error_pct = $&restart_pct"
  if restart_pct > $worst_s
    set worst_s = "$&restart_pct"
  end
  if before_uv > $before_s
    set before_s = "$&before_uv"
  end
end
echo "error_pct = $worst_s"
echo "restart_before_uv = $before_s"
echo "startup_share_pct = $share_s"
.endc
.end
