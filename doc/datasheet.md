# varve-reference datasheet

varve-reference is a MOS-only voltage reference of about 0.75 V for the always-on domain of a
SKY130 power-management chip. It draws about 36 nA from a 1.4 to 1.95 V supply and is meant
to stay on while the chip sleeps. VREF is the CTAT voltage of a nano-ampere current
reference plus the high-slope PTAT voltages of two cascaded asymmetrical differential
cells, and it carries a 10 pF MIM capacitor on chip. A 6-bit trim of the second cell sets
the temperature coefficient. The production tester trims each part once through a test
mode, in which a buffered test pin brings out VREF, VCTAT or VPTAT1. The circuit is
described in the README, and the test path in doc/test_path.rst.

Every figure below names its run and its netlist. The netlists are:

| Netlist | Meaning |
|---|---|
| extracted core, schematic test path | varve_core is the capacitance extraction of the drawn core, while the mux, keeper, buffer and logic cells around it are schematic (signoff prints these rows "on the schematic") |
| extraction alone | the deck holds only the extracted varve_core |
| schematic | the block's own schematic with estimated wire loads |
| model | the Verilog-A model of the core (doc/model.rst) |

"CI run" is the `.ci/run` on a clean clone of commit 91b99ce, whose spec/values.csv files
hold the figures quoted here. The noise figures come from a `signoff sim` run on the same
commit, and the production trim from runs named in its section.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.4 to 1.95 V |
| vss | supply | ground |
| vref | output | reference, 10 pF on chip, for gate loads only |
| test_out | output | buffered probe in test mode, high impedance otherwise |
| trim[5:0] | input | binary trim code 0 to 63, VREF rises with the code, 32 is mid code |
| probe_sel[1:0] | input | 0 VREF, 1 VCTAT, 2 VPTAT1, 3 no probe (buffer off) |
| test_en | input | high enables the buffer and closes the selected mux gate |

The trim, probe and test pins are CMOS logic inputs on the vdd rail.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.4 to 1.95 V |
| Temperature | 0 to 70 C |
| Load on vref | gates only, no DC current |
| Tester load on test_out | 100 pF in parallel with 1 MOhm |
| Process corners simulated | tt at 1.8 V and 27 C, slow (ss, 1.4 V, 0 C), fast (ff, 1.95 V, 70 C) |
| Wait after a trim code change | 10 ms |
| Wait after entering test mode or changing the probe | 5 ms |

The waits are those of the production trim sequence (doc/trim_procedure.rst).

## Main figures

| Figure | tt | slow | fast | Netlist and run |
|---|---|---|---|---|
| VREF at mid code, 27 C, untrimmed | 754.5 mV | 762.0 mV | 745.7 mV | extraction alone, trim search, CI run |
| VREF at mid code, 27 C, mismatch sigma (16 samples) | 11.3 mV | 11.4 mV | 11.3 mV | extraction alone, trim search, CI run |
| VREF at the best code, 27 C | 733.7 mV | 736.3 mV | 729.1 mV | extraction alone, trim search, CI run |
| Temperature coefficient at the best code, 0 to 70 C | 12.4 ppm/C | 13.1 ppm/C | 10.4 ppm/C | extraction alone, trim search, CI run |
| Supply current, test mode off | 36.3 nA | 26.6 nA | 46.1 nA | extracted core, schematic test path, `current` bench, CI run |
| Supply current of the test buffer, enabled | 8.5 uA | 3.1 uA | 10.9 uA | schematic, `follower` bench, CI run |
| PSRR at 100 Hz, 1.4 V | 43.4 dB | 41.5 dB | 43.5 dB | extracted core, schematic test path, `psrr` bench, CI run |
| PSRR at 1 MHz, 1.4 V | 54.5 dB | 55.2 dB | 53.7 dB | as above |
| Line regulation, 1.4 to 1.95 V | 0.033 %/V | 0.049 %/V | 0.015 %/V | extracted core, schematic test path, `line` bench, CI run |
| Output noise density at 100 Hz | 7.73 uV/rtHz | 7.74 uV/rtHz | 8.21 uV/rtHz | extracted core, schematic test path, `noise` bench, `signoff sim` on 91b99ce |
| Output noise, 0.1 to 10 Hz | 73.9 uV rms | 72.5 uV rms | 77.8 uV rms | as above |
| Core area | 19532 um2 (123.0 x 158.4 um) | | | layout, build/signoff/core/report.json (varve_core.area_um2), CI run |

The figures at slow and fast are taken at those corners' own supply and temperature,
except where a temperature or supply is named in the row. The supply current is
specified at tt only, and the `current` bench reads it at every corner because it also
measures the test path's shift of VREF there.

## Rows of the specification

Each row lists the specification's limit and the figure at each corner. Where a row is
taken at more than one temperature, load or sample, the cell gives the worst, or the
range. Rows marked stretch gate nothing. The rows come from signoff/varve.limits.toml
and, for core_vref, signoff/core.toml.

| Row | Limit | tt | slow | fast | Netlist | Run |
|---|---|---|---|---|---|---|
| core_current, supply current, test mode off | at most 100 nA at tt | 36.31 nA | | | extracted core, schematic test path | CI run |
| tc, box method, best code, 0 to 70 C | at most 150 ppm/C | 12.36 | 13.13 | 10.36 | extraction alone | CI run |
| tc_mismatch, 16 samples a corner | at most 150 ppm/C | 8.14 to 19.78 | 9.68 to 22.70 | 8.09 to 18.61 | extraction alone | CI run |
| trim_monotonic, reversals over the codes at 27 C | 0 | 0 | 0 | 0 | extraction alone | CI run |
| trim_monotonic_mismatch | 0 | 0 in 16 | 0 in 16 | 0 in 16 | extraction alone | CI run |
| trim_span, best code | 1 to 62 | 12 | 9 | 15 | extraction alone | CI run |
| trim_span_mismatch | 1 to 62 | 9 to 20 | 6 to 15 | 12 to 24 | extraction alone | CI run |
| psrr_100hz, 1.4 V | at least 30 dB | 43.38 | 41.47 | 43.50 | extracted core, schematic test path | CI run |
| line_regulation, 1.4 to 1.95 V | at most 4 %/V | 0.0333 | 0.0492 | 0.0152 | extracted core, schematic test path | CI run |
| settling, 5 ms after a 10 us ramp, from discharged nodes and after 1 ms and 100 ms at 0 V, 0 and 70 C | at most 1 % | 0.0018 | 0.0152 | 0.0006 | extracted core, schematic test path | CI run |
| test_pin_error, into the tester load | at most 3 mV | 0.0153 | 0.0138 | 0.0182 | extracted core, schematic test path | CI run |
| test_mode_step, 1 ms after a change | at most 1 mV | 0.251 | 0.290 | 0.244 | extracted core, schematic test path | CI run |
| tc_trimmed_typical (stretch) | at most 60 ppm/C at tt | 12.36 | | | extraction alone | CI run |
| psrr_1mhz, 1.4 V (stretch) | at least 40 dB | 54.48 | 55.21 | 53.74 | extracted core, schematic test path | CI run |
| function_typical, VREF at mid code | 0.675 to 0.825 V at tt | 0.7545 | | | extracted core, schematic test path | CI run |
| function_corners, VREF at mid code | 0.6 to 0.9 V | 0.7545 | 0.7598 | 0.7491 | extracted core, schematic test path | CI run |
| startup_off, injection after settling, 0 and 70 C | at most 1 % of the loop current | 0.0067 | 0.0077 | 0.0059 | extracted core, schematic test path | CI run |
| stage1_phase_margin | at least 45 deg | 87.48 | 87.36 | 87.78 | schematic | CI run |
| stage2_phase_margin, 10 pF output | at least 45 deg | 81.53 | 82.04 | 81.21 | schematic | CI run |
| buffer_phase_margin, 1 MOhm with 10 and 100 pF | at least 45 deg | 71.59 | 70.70 | 69.81 | schematic | CI run |
| model_agreement, VREF over 0 to 70 C, codes 0, 32, 63 | at most 3 mV | 0.49 | 0.42 | 0.54 | model against the extracted core | CI run |
| logic_bench, failed checks | 0 | 0 | | | RTL, gate netlist, slow and fast SDF | CI run |
| logic_reset, unknown outputs | 0 | 0 | | | RTL, gate netlist, slow SDF | CI run |
| logic_slack, 5 % derate | at least 0 ns | 30.543 ns (setup, slow Liberty) | | | routed logic | CI run |
| logic_routing, violations | 0 | 0 | | | routed logic | CI run |
| core_vref, VREF of the core 10 ms after a 10 us ramp | 0.6 to 0.9 V | 0.7545 | 0.7598 | 0.7491 | extraction alone | CI run, signoff/core.toml |

Every row is met in the run named for it. The logic rows stand at one corner, because the logic bench
takes the slow and fast delays through SDF and the flow times its own slow and fast
Liberty corners.

The project's own rows from the design review are printed by the same runs (README). One
of them is missed: junction_share, the shift of VREF at 70 C when the junction areas of
both stages and the trim are removed, reads 5.87 mV at slow against 0.5 mV
(doc/failures.rst). It moves the curve's upturn at 70 C, which the trim rows above
already include.

## VREF before trim

The trim sets the temperature coefficient, not the value, so VREF at the chosen code is
left wherever that code puts it. The trim search prints VREF at mid code (code 32) and at
27 C for every run (`vref_mid_v`), at each corner's own supply. From the CI run,
extraction alone:

| Corner | Nominal | Mismatch samples (16) | Mean | Sigma |
|---|---|---|---|---|
| tt | 754.49 mV | 726.63 to 767.89 mV | 752.14 mV | 11.30 mV |
| slow | 761.99 mV | 733.92 to 775.44 mV | 759.62 mV | 11.35 mV |
| fast | 745.71 mV | 718.01 to 759.07 mV | 743.39 mV | 11.28 mV |

So the process corners spread VREF over 16.3 mV (745.7 to 762.0 mV), and mismatch adds
about 11.3 mV of sigma at every corner. Over all 48 samples the untrimmed VREF lies
between 718.0 and 775.4 mV. At the best code the same runs read 711.0 to 751.4 mV over
the samples, with a sigma of 8.7 to 8.8 mV, because the trim moves VREF by about 66 mV
over its range. Note that 16 samples a corner give sigma to about 20 % only.

`make datasheet-plots DATASHEET_RUNS=...` prints these figures from the trim search's
command logs.

## Temperature and trim

![VREF against temperature at the best code](vref_temperature.png)

VREF against temperature at the best code of each corner, from the trim search's data
files (trim_*.txt) in the CI run, extraction alone. Each corner runs at its own supply.
The rise above 55 C is the junction leakage of the on trim units (doc/failures.rst).

![VREF and slope against the trim code](vref_code.png)

VREF at 27 C and the end-point slope from 0 to 70 C against the trim code, from the same
runs. The dots mark each corner's best code. VREF rises with the code at every corner,
and the slope crosses zero well inside the range.

## Supply rejection

![PSRR against frequency](psrr.png)

PSRR at VREF with a 1.4 V supply, mid code and test mode off, from the `psrr` bench's
waveforms in the CI run (extracted core, schematic test path). The rejection is least
between the two frequencies that the specification names: at tt 35.8 dB near 560 Hz and
35.4 dB near 11.2 kHz, and at fast 34.3 dB near 11.2 kHz.

## Noise

![Output noise density of VREF](noise.png)

The output noise density of VREF at mid code with test mode off, from `.noise` of the
whole circuit (`noise` bench), with `signoff sim signoff/varve.toml noise -j 2` on
commit 91b99ce (extracted core, schematic test path). The bench prints the density at
100 Hz from a `.noise` run at that frequency alone, and the noise from 0.1 to 10 Hz as
the total of a `.noise` run over that band:

| Corner | At 100 Hz | 0.1 to 10 Hz |
|---|---|---|
| tt | 7.73 uV/rtHz | 73.9 uV rms |
| slow | 7.74 uV/rtHz | 72.5 uV rms |
| fast | 8.21 uV/rtHz | 77.8 uV rms |

The density falls by a factor of about 12 from 0.1 Hz to 100 Hz, less than flicker noise
alone would give, and falls steeply above a few hundred hertz. The bench does not split
the noise by device. The noise from 0.1 to 10 Hz is about 100 ppm of
VREF, so a block that needs a quieter reference must filter or average it.

The noise bench has no row, because the specification gives no limit for noise, so
`signoff run` judges none of its figures. It is run with `signoff sim` only. ngspice's
devices are silent in a transient, so these figures come from `.noise` alone.

## Test mode

![Entering and leaving test mode](test_mode.png)

The `testmode` bench at tt, from its waveform in the CI run (extracted core, schematic
test path). Test mode is entered on probe 1
(VCTAT) 5 ms after power-up and the probe changes every millisecond until the exit at
12 ms, then probes 0 and 2 are each entered after 5 ms off. The lower plot is VREF less
the VREF of a second core with no test path, from 4 ms on, since the two cores power up
apart. The dotted lines mark the events. A change kicks VREF by up to about 1.1 mV, and
1 ms later the largest move left is 0.251 mV, the figure of test_mode_step at tt.

## Production trim

The tester reads VREF and VCTAT at twelve codes at 0 C and 70 C, and `production/trim.py`
fits the slopes and chooses the code (doc/trim_procedure.rst). Each reading gets 0.5 mV
of voltage error and each insertion 0.5 C of temperature error. The procedure's aim is a
code within one of the best, and the specification's limit is 150 ppm/C at the chosen
code.

| Truth | Run | Draws | Over 150 ppm/C | More than one code from the best | Worst TC |
|---|---|---|---|---|---|
| model, fitted to the extracted core | `make trim-yield` on commit 91b99ce, 300 draws a corner | 900 | 0 | 185 (tt 68, slow 36, fast 81) | 32.1 ppm/C |
| transistor curves, extraction alone | `python3 -m varve.trim_yield RUNS --transistors --draws 10` on the full-grid search of the CI run's 51 trim netlists (`make trim-full-runs`) | 510 | 0 | 31 | 27.6 ppm/C |

So every draw meets the specification, while the code aim is missed by two or three codes
in 185 draws of the model and 31 reading sets of the transistor curves. With no reading
error the model still gives 98 misses of 900, because its own error of about 0.5 mV is as
large as the bow left at the best code.

## Layout

![varve_core as drawn](varve_core.png)

The core (varve_core: the bias loop, start-up, both PTAT stages, the trim and the 10 pF
MIM) is drawn in Magic. It measures 123.0 by 158.4 um, 19532 um2 as signoff/core.toml
reports it (`varve_core.area_um2` in the CI run's build/signoff/core/report.json), and is
DRC clean in Magic and in the kit's KLayout deck and LVS clean in netgen. The mux,
keeper, buffer and control logic are not drawn, so their area is not known. Every PTAT
pair is common-centroid. Two other matched pairs, the bias loop's MN1 and MN2 and the
second stage's followers' sinks K3 and K4, stand side by side between dummies
(doc/layout.rst).

## Not run or not met

- junction_share, a project row, is missed (above).
- The noise bench is not run in CI and has no limit.
- The test-mode waveform is plotted at tt only.
- Mismatch is not simulated for the supply current, PSRR, line regulation, settling, the
  test path or the noise. Only the trim rows carry 16 samples a corner.
- The area of the test path and the logic is not given, since they are not drawn.
- MN1 and MN2, and K3 and K4, of the drawn core are not common-centroid.
