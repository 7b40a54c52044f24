Model of the core
=================

``model/varve_ref.va`` is a Verilog-A model of varve_core with the ports vdd, vss and
vref. It gives VREF against temperature, trim code and supply, and it is written as the
core's own equations, so each parameter is a quantity of the circuit that a fit to the
transistors can find. ``make model`` compiles it with OpenVAF into
``build/model/varve_ref.osdi``, which ngspice loads with an ``osdi`` line in its
``.spiceinit``. ``model/fit.py`` holds the same equations in Python, the table of
parameters, and the fit. The production trim procedure evaluates ``fit.vref()`` and draws
mismatch of those parameters, so their names stay as they are.

Equations
---------

The equations follow Zhang et al., "A Nano-Watt MOS-Only Voltage Reference With
High-Slope PTAT Voltage Generators", section II. VREF is VCTAT plus the gate-to-gate
voltages of the two stages, VGG1 and VGG2, with T0 = 300.15 K and VT = kT/q:

.. code-block:: none

    VCTAT = vctat0 + kctat*(T - T0) + ctat_curvature*(k/q)*(T*ln(T/T0) - (T - T0))
    VGG1  = n1*VT*ln(112) + dvth1
    VGG2  = n2*VT*ln(4*(8 + code)) + n2_cross*VT*ln(6.4) + dvth2
            + (8 + code)*leak*exp(leak_ea/(k/q)*(1/T0 - 1/T))
    VREF  = VCTAT + VGG1 + VGG2 + supply term

VCTAT is the bias loop's law (the paper's equation 4) expanded about 27 C. The T*ln(T)
term comes from the log of the loop current over MN2's specific current, and its factor,
eta times the difference of their temperature exponents, is fitted.

The log arguments are the drawn unit counts, not fitted. In the first stage the mirror's
4:1 sets both the D1/D2 and the D3/D4 current ratio, and D5 has seven units against one
of D6: 4 * 4 * 7 = 112. In the second stage D2 carries four times D1's current (M1 three
units, M2 twelve), D1 has eight base units plus one for each code step against one unit
of D2, D3 has six units against three of D4, and D6 is 0.8 of D5. So the input pair
contributes ln(4 * (8 + code)) and the cross pairs ln(4 * 2 * 0.8).

The second stage needs two slope factors. The input pair's sources sit at different
levels, and the cross pairs' part of VGG2 is their difference, which reaches the output
through the pair's body effect. So that part runs at n2_cross, about 1.75, while the
input pair's own log, which carries the trim, runs at n2, about 1.16. With one factor for
both, the fit missed by over 4 mV (doc/failures.rst).

The last term of VGG2 is the junction leakage of the on D1 units, which grows with the
number of units and with the activation energy of diffusion leakage. It is the upturn
that the ``trim`` and ``junctions`` benches show at 70 C. Its fitted activation energy
comes out at 1.13 to 1.19 eV, near the band gap of silicon.

Supply term
-----------

The gain from vdd to vref of the transistors is about -72 dB at DC (tt), rises at
20 dB a decade from a few hertz, and levels off near -39 dB above about 300 Hz. We read
this as the supply reaching vref through the output conductance at DC and through
capacitance above the pole of the 10 pF output. So the model has a DC gain, a capacitive
share far above its pole, and one pole between them:

.. code-block:: none

    vref/vdd = (line_gain + coupling*s/wp) / (1 + s/wp),   wp = 2*pi*pole_hz

The supply rejection then falls from the DC figure above line_gain/coupling*pole_hz,
about 4.5 Hz at tt. The model runs this on an internal node, so it works in .ac and in a
transient. Above 1 kHz the stages' own loops shape the gain, which the model does not
follow. The DC part is linear in vdd about vdd0, the supply of the fit.

Fit and comparison
------------------

The ``model`` bench (``varve/model_bench.py``) simulates the extracted core through the
netlist that signoff hands it, at the corner's process and supply:

1. An operating point at code 32 and 27 C from gmin stepping, whose node voltages start
   every later session as nodesets, as in the trim search.
2. One session for each of codes 0, 16, 32 and 63 with operating points at 0, 10, 20, 27,
   30, 40, 50, 60 and 70 C, printing VREF, VCTAT and VPTAT1.
3. In the code-32 session, an .ac run from vdd at the corner's temperature, 0.01 Hz to
   1 kHz.

The fit takes VCTAT, VPTAT1 - VCTAT and VREF - VPTAT1 in turn, each a linear least
squares fit once the leakage's activation energy is chosen. Code 16 is left out of the
fit. The bench then runs the compiled model at all 64 codes from 0 to 70 C in 1 C steps
and at 100 Hz, and prints:

=========================== ===================================================================
Figure                      Meaning
=========================== ===================================================================
vref_error_mv               largest gap of the model to the transistors at codes 0, 32 and 63,
                            over the nine temperatures (row model_agreement)
vref_error_held_out_mv      the same at code 16, which the fit did not see
zero_slope_code             code, as a real number, at which VREF's end-point slope over 0 to
                            70 C is zero (row model_zero_slope_code, 1 to 62)
vref_mid_27c_v              the model's VREF at code 32 and 27 C
trim_range_27c_mv           the model's VREF at code 63 less that at code 0, 27 C
psrr_100hz_db               the model's PSRR at 100 Hz
core_psrr_100hz_db          the transistors' PSRR at 100 Hz, from the same .ac run
model_python_gap_uv         largest gap between the compiled model and ``fit.vref()``; the bench
                            fails over 0.1 uV
fit_NAME                    each fitted parameter
=========================== ===================================================================

A run takes about 20 s, most of it the five sessions of the core.

Results
-------

From the ``model`` bench in the clean-clone CI run of commit 91b99ce, extracted core.

====================== ====== ====== ======
Figure                 tt     slow   fast
====================== ====== ====== ======
vref_error_mv          0.49   0.42   0.54
vref_error_held_out_mv 0.47   0.39   0.52
zero_slope_code        12.1   8.8    14.7
vref_mid_27c_v         0.7546 0.7621 0.7459
trim_range_27c_mv      65.6   65.6   65.7
psrr_100hz_db          47.1   43.8   47.6
core_psrr_100hz_db     47.3   44.0   47.8
====================== ====== ====== ======

The zero-slope codes agree with the best codes of the ``trim`` bench (12, 9 and 15).
The fitted parameters:

============== ========== ========== ==========
Parameter      tt         slow       fast
============== ========== ========== ==========
vctat0         0.33549    0.34378    0.32592
kctat          -1.2550e-3 -1.2488e-3 -1.2581e-3
ctat_curvature -6.11      -5.19      -6.73
n1             1.3022     1.3166     1.2919
dvth1          0.0175     0.0150     0.0194
n2             1.1615     1.1608     1.1624
n2_cross       1.7457     1.7729     1.7232
dvth2          0.00644    0.00515    0.00756
leak           2.42e-7    3.34e-7    1.83e-7
leak_ea        1.165      1.134      1.194
line_gain      1.97e-4    1.06e-3    4.02e-5
pole_hz        195        128        226
coupling       0.0097     0.0104     0.0103
vdd0           1.8        1.4        1.95
============== ========== ========== ==========

The model is fitted at one corner at a time and carries no mismatch of its own. Each
corner's fit holds at that corner's supply, and only there is the supply term checked.

Planted fault
-------------

``tests/faults/stage2_mirror_cells_left_out.patch`` leaves three of the six output cells
of the second stage's mirror out of the drawn core, so the drawn mirror is one to two.
Both terms of VGG2 that carry the mirror lose ln 2, and the fitted n2_cross falls to
0.67 at tt. In a patched copy of the project the model bench read a zero-slope code of
81.2, 66.7 and 93.5 (tt, slow, fast), so the row model_zero_slope_code fails, while the
model still agreed with the patched transistors within 0.43 to 0.57 mV. signoff's own run
of the fault (``signoff run signoff/varve.toml --only faults``, stopped before its clean
run of every row) failed the row at all three corners, with figures of 66.7 to 93.5. In
the CI run of 91b99ce, after the first stage's D3 and D4 were split and the start-up was
redrawn, the fault read 62.2 to 85.4.
