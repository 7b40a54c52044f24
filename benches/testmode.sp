* VREF move 1 ms after entering or leaving test mode, each probe, from each earlier probe level
.include spice/varve_nstage.spice
.include spice/varve_core.spice
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

* Four entries per run. Three runs rotate the order, so every probe is entered
* once with the buffer input still near 0 V after power-up, and once from each
* other probe's level.
.param first=2 second=0 third=1 fourth=2
.param low0={first-2*floor(first/2)} low1={floor(first/2)}
.param mid0={second-2*floor(second/2)} mid1={floor(second/2)}
.param late0={third-2*floor(third/2)} late1={floor(third/2)}
.param last0={fourth-2*floor(fourth/2)} last1={floor(fourth/2)}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

vtrim_high trim_high 0 pwl(0 0 10u {vdd})
vlow pin_low 0 0
vtest test_drive 0 pwl(0 0 5m 0 5.00001m {vdd} 6m {vdd} 6.00001m 0
+ 7m 0 7.00001m {vdd} 8m {vdd} 8.00001m 0 9m 0 9.00001m {vdd} 10m {vdd} 10.00001m 0
+ 11m 0 11.00001m {vdd} 12m {vdd} 12.00001m 0)
vsel0 sel0_drive 0 pwl(0 {low0*vdd} 6.5m {low0*vdd} 6.50001m {mid0*vdd}
+ 8.5m {mid0*vdd} 8.50001m {late0*vdd} 10.5m {late0*vdd} 10.50001m {last0*vdd})
vsel1 sel1_drive 0 pwl(0 {low1*vdd} 6.5m {low1*vdd} 6.50001m {mid1*vdd}
+ 8.5m {mid1*vdd} 8.50001m {late1*vdd} 10.5m {late1*vdd} 10.50001m {last1*vdd})
rtrim0 pin_low trim0 1k
rtrim1 pin_low trim1 1k
rtrim2 pin_low trim2 1k
rtrim3 pin_low trim3 1k
rtrim4 pin_low trim4 1k
rtrim5 trim_high trim5 1k
rprobe0 sel0_drive probe_sel0 1k
rprobe1 sel1_drive probe_sel1 1k
rtest test_drive test_en 1k

xtop vdd 0 vref test_out trim0 trim1 trim2 trim3 trim4 trim5 probe_sel0 probe_sel1 test_en varve_top

ctester test_out 0 100p
rtester test_out 0 1meg

* A second core with no test path settles exactly as the first, so the
* difference between the two holds only what the test path does to VREF.
xquiet vdd 0 vref_quiet vctat_quiet vptat1_quiet pg_quiet trim0 trim1 trim2 trim3 trim4 trim5 varve_core

.save v(vref) v(vref_quiet)
.control
set num_threads=1
let worst_mv = 0

* run 1: probes 2, 0, 1, 2
tran 2u 13m 0 20u
let shift = v(vref) - v(vref_quiet)
foreach event 5e-3 6e-3 7e-3 8e-3 9e-3 10e-3 11e-3 12e-3
  let before_t = $event - 1e-6
  let after_t = $event + 0.999e-3
  meas tran before find shift at=$&before_t
  meas tran after find shift at=$&after_t
  let move_mv = abs(after - before) * 1e3
  echo "event at $event s: VREF moved $&move_mv mV"
  if move_mv > worst_mv
    let worst_mv = move_mv
  end
  * a measure that fails next time must not leave this one's value behind
  unlet before after
end

* run 2: probes 0, 1, 2, 0
alterparam first = 0
alterparam second = 1
alterparam third = 2
alterparam fourth = 0
reset
tran 2u 13m 0 20u
let shift = v(vref) - v(vref_quiet)
foreach event 5e-3 6e-3 7e-3 8e-3 9e-3 10e-3 11e-3 12e-3
  let before_t = $event - 1e-6
  let after_t = $event + 0.999e-3
  meas tran before find shift at=$&before_t
  meas tran after find shift at=$&after_t
  let move_mv = abs(after - before) * 1e3
  echo "event at $event s: VREF moved $&move_mv mV"
  if move_mv > worst_mv
    let worst_mv = move_mv
  end
  * a measure that fails next time must not leave this one's value behind
  unlet before after
end

* run 3: probes 1, 2, 0, 1
alterparam first = 1
alterparam second = 2
alterparam third = 0
alterparam fourth = 1
reset
tran 2u 13m 0 20u
let shift = v(vref) - v(vref_quiet)
foreach event 5e-3 6e-3 7e-3 8e-3 9e-3 10e-3 11e-3 12e-3
  let before_t = $event - 1e-6
  let after_t = $event + 0.999e-3
  meas tran before find shift at=$&before_t
  meas tran after find shift at=$&after_t
  let move_mv = abs(after - before) * 1e3
  echo "event at $event s: VREF moved $&move_mv mV"
  if move_mv > worst_mv
    let worst_mv = move_mv
  end
  * a measure that fails next time must not leave this one's value behind
  unlet before after
end

echo "vref_move_mv = $&worst_mv"
.endc
.end
