Crossings of the ranges
=======================

The three locked corners pair slow transistors with the low supply and cold, and fast
transistors with the high supply and hot. The crossings that they leave out were run once,
outside CI, by ``make crossings``: each block's shortest benches, with the configuration
``signoff/crossings/crossings.toml``, which includes ``signoff/varve.toml`` and adds three
corners.

===============  =======  =======  ======  ==========================================
Corner           Process  Supply   Temp.   Resistors and MIM capacitors
===============  =======  =======  ======  ==========================================
slow             ss       1.4 V    0 C     the locked slow corner: slow and cold
fast_low_supply  ff       1.4 V    70 C    low: fast and hot at the lowest supply
slow_cap_low     ss       1.4 V    0 C     low, against slow transistors
fast_cap_high    ff       1.95 V   70 C    high, against fast transistors
===============  =======  =======  ======  ==========================================

At slow and fast_low_supply the run takes the benches of every block: ``bias``,
``bias_startup``, ``headroom``, ``loops``, ``psrr``, ``follower``, ``bufferloop``,
``leakage``, ``order``, ``whole``, ``settle``, ``testmode`` and ``trim``. At the two
capacitor corners it takes the benches whose loops or settling hang on a MIM capacitor:
``loops``, ``psrr``, ``bufferloop``, ``whole``, ``settle`` and ``testmode``. Each is one
``signoff sim ... --corner C --samples 0 -j 1``, without mismatch samples.

The run
-------

``make crossings`` with ``JOBS=8`` (``scripts/crossings.sh``) on commit 15d1cec,
2026-12-25, 38 bench runs in 16 minutes on 8 cores (on 3b9f478, before the first stage's
D3 and D4 were split, every row was met as well); the rows below are copied from
its ``build/crossings/summary.txt``. Every bench that instantiates ``varve_core``
simulated its extraction: the ``cells.spice`` that signoff wrote for the ``whole`` and
``trim`` runs at slow holds the extracted devices (flat names such as
``xstage2_xtrim_lower4``), read in ``build/crossings/whole@slow`` and
``build/crossings/trim@slow``. ``signoff sim`` prints every row as 'met on the schematic'
because it runs no LVS of its own; only ``signoff run`` signs a row off as extracted.

All 38 runs ran and every one of the 98 rows judged there was met. No block stopped
working.

Results
-------

Rows whose limit is the same at every corner; a dash is a bench not run at that corner.

==============================  ==========  =========  ===============  ============  =============
Row                             Limit       slow       fast_low_supply  slow_cap_low  fast_cap_high
==============================  ==========  =========  ===============  ============  =============
bias_mr_overdrive               >= 100 mV   222.0      248.9            --            --
bias_loop_current               0.5-3 nA    1.469      2.258            --            --
bias_vctat_slope (uV/C)         -1400/-1000 -1259.6    -1273.8          --            --
bias_open_loop_crossings        1           1          1                --            --
bias_startup_slow_ramp (%)      <= 1        1.3e-7     1.0e-6           --            --
stage_headroom (mV)             >= 25       25.21      29.26            --            --
stage2_d3_vds (mV)              >= 143      172.1      147.5            --            --
stage1_phase_margin (deg)       >= 45       87.4       87.8             87.7          87.5
stage2_phase_margin (deg)       >= 45       82.0       81.2             80.7          82.4
psrr_100hz at 1.4 V (dB)        >= 30       41.03      43.07            41.01         43.09
psrr_1mhz at 1.4 V (dB)         >= 40       55.04      53.63            53.14         55.52
buffer_input_range (mV)         <= 1        0.145      0.023            --            --
buffer_loop_gain (dB)           >= 72       105.3      104.9            --            --
buffer_supply_current (uA)      <= 20       3.11       4.05             --            --
buffer_input_cap (pF)           <= 0.2      0.034      0.033            --            --
buffer_phase_margin (deg)       >= 45       70.7       67.1             66.1          71.5
testpath_off_leakage, worst     <= 10 pA    0.0018     0.034            --            --
keeper_order (ns)               0           0          0                --            --
switch_break_before_make (ns)   0           0          0                --            --
keeper_order_margin (ns)        >= 1        4.16       2.15             --            --
function_corners, VREF (V)      0.6-0.9     0.7598     0.7491           0.7598        0.7492
settling (%)                    <= 1        0.149      0.0165           0.153         0.00038
startup_off (%)                 <= 1        0.0038     0.0030           0.0038        0.0123
test_mode_step (mV)             <= 1        0.613      0.186            0.592         0.279
tc, best code (ppm/C)           <= 60       13.64      11.20            --            --
trim_span, best code            1-62        9          15               --            --
trim_monotonic, reversals       0           0          0                --            --
trim_upturn (mV)                +-1         0.649      0.328            --            --
trim_slope_below (uV/C)         >= 50       83.7       115.9            --            --
trim_slope_above (uV/C)         >= 50       203.3      152.5            --            --
trim_step_at_code_0 (uV/C)      <= 14       12.70      12.41            --            --
==============================  ==========  =========  ===============  ============  =============

The buffer's phase margin is the worse of its two loads and of 1.4 V and the corner's
supply; the start-up rows are the worst of their two temperatures. function_typical
(0.675 to 0.825 V) read the same VREF as function_corners and was met at all four.

Where the margin is small
-------------------------

- ``stage_headroom`` at slow, 25.21 mV against 25 mV. This corner is the locked slow
  corner, so CI's ``signoff run`` judges the same case; at fast_low_supply the headroom
  has 4.1 mV more.
- ``stage2_d3_vds``, 147.5 mV at fast_low_supply against 143 mV, is the lowest VDS(D3) of
  the crossings, 4.5 mV above its limit.
- ``test_mode_step`` is largest at slow, 0.613 mV, and 0.592 mV with the MIM capacitors
  low against slow transistors.
- ``keeper_order_margin`` is 2.15 ns at fast_low_supply, against 4.16 ns at slow; the
  row asks 1 ns at slow only, and both hold it.

Not run here
------------

- Mismatch samples: none at the crossings (``--samples 0``). The locked rows hold the
  samples at tt, slow and fast.
- ``current``, ``line``, ``testpin``, ``psrr_code0`` and ``junctions``: not among the
  shortest benches of a block; they run at the three locked corners in CI.
- ``trim`` at the two capacitor corners: the trim search solves operating points, on which
  the MIM capacitors have no effect.
