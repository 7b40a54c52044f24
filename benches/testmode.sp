* VREF move 1 ms after entering or leaving test mode and after each probe change
.include spice/varve_top.spice
.include build/logic/varve_ctrl.spice
.option gmin=1e-15 method=gear

* Probe a is entered 5 ms after power-up, then changed directly to b, c, a, c,
* b and a again, 1 ms apart, so each probe is reached from each other one. Test
* mode is left at 12 ms, and b and c are each entered after 5 ms off and left
* 1 ms later. With the keeper, inp sits at the keeper level at every entry from
* off, after power-up as after a long time off. The power-up is most of the run
* time, so one run takes all events, and a, b and c can be rotated with --at.
.param first=1 second=0 third=2
.param a0={first-2*floor(first/2)} a1={floor(first/2)}
.param b0={second-2*floor(second/2)} b1={floor(second/2)}
.param c0={third-2*floor(third/2)} c1={floor(third/2)}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* pins: code 32, 1 ns edges
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
vlow pin_low 0 0
vtest test_drive 0 pwl(0 0 5m 0 5.000001m {vdd} 12m {vdd} 12.000001m 0
+ 17m 0 17.000001m {vdd} 18m {vdd} 18.000001m 0 23m 0 23.000001m {vdd} 24m {vdd} 24.000001m 0)
vsel0 sel0_drive 0 pwl(0 {a0*vdd} 6m {a0*vdd} 6.000001m {b0*vdd} 7m {b0*vdd} 7.000001m {c0*vdd}
+ 8m {c0*vdd} 8.000001m {a0*vdd} 9m {a0*vdd} 9.000001m {c0*vdd} 10m {c0*vdd} 10.000001m {b0*vdd}
+ 11m {b0*vdd} 11.000001m {a0*vdd} 14.5m {a0*vdd} 14.500001m {b0*vdd} 20.5m {b0*vdd} 20.500001m {c0*vdd})
vsel1 sel1_drive 0 pwl(0 {a1*vdd} 6m {a1*vdd} 6.000001m {b1*vdd} 7m {b1*vdd} 7.000001m {c1*vdd}
+ 8m {c1*vdd} 8.000001m {a1*vdd} 9m {a1*vdd} 9.000001m {c1*vdd} 10m {c1*vdd} 10.000001m {b1*vdd}
+ 11m {b1*vdd} 11.000001m {a1*vdd} 14.5m {a1*vdd} 14.500001m {b1*vdd} 20.5m {b1*vdd} 20.500001m {c1*vdd})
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

.save v(vref) v(vref_quiet) v(test_out)
.control
set num_threads=1
tran 2u 25m 0 20u
let shift = v(vref) - v(vref_quiet)
set wr_singlescale
wrdata testmode_tran.txt v(vref) v(vref_quiet) v(test_out)
let worst_mv = 0
foreach event 5e-3 6e-3 7e-3 8e-3 9e-3 10e-3 11e-3 12e-3 17e-3 18e-3 23e-3 24e-3
  let before_t = $event - 1e-6
  let after_t = $event + 0.999e-3
  meas tran before find shift at=$&before_t
  meas tran after find shift at=$&after_t
  let move_mv = (after - before) * 1e3
  echo "event at $event s: VREF moved $&move_mv mV"
  if abs(move_mv) > worst_mv
    let worst_mv = abs(move_mv)
  end
  * a measure that fails next time must not leave this one's value behind
  unlet before after
end
echo "vref_move_mv = $&worst_mv"
.endc
.end
