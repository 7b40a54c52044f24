Crossings of the ranges
=======================

The three locked corners pair slow transistors with the low supply and cold, and fast
transistors with the high supply and hot. The crossings that they leave out were run once,
outside CI, by ``make crossings``: each block's shortest benches, with the configuration
``signoff/crossings/crossings.toml``, which includes ``signoff/varve.toml`` and adds six
corners.

===================  =======  =======  ======  ==========================================
Corner               Process  Supply   Temp.   Resistors and MIM capacitors
===================  =======  =======  ======  ==========================================
slow                 ss       1.4 V    0 C     the locked slow corner: slow and cold
fast_low_supply      ff       1.4 V    70 C    low: fast and hot at the lowest supply
slow_cap_low         ss       1.4 V    0 C     low, against slow transistors
fast_cap_high        ff       1.95 V   70 C    high, against fast transistors
typical_low_supply   tt       1.4 V    0 C     typical
typical_high_supply  tt       1.95 V   70 C    typical
slow_high_supply     ss       1.95 V   0 C     high
===================  =======  =======  ======  ==========================================

At slow and fast_low_supply the run takes the benches of every block: ``bias``,
``bias_startup``, ``headroom``, ``loops``, ``psrr``, ``follower``, ``bufferloop``,
``leakage``, ``order``, ``whole``, ``settle``, ``testmode`` and ``trim``. At the two
capacitor corners it takes the benches whose loops or settling hang on a MIM capacitor:
``loops``, ``psrr``, ``bufferloop``, ``whole``, ``settle`` and ``testmode``. At the last
three it takes the start-up's benches, ``settle`` and ``bias_startup``, which run at 0 and
70 C whatever the corner's temperature, so that with the locked corners every process
meets both supply ends at both temperature ends. Each is one ``signoff sim ... --corner C
--samples 0 -j 1``, without mismatch samples.

The run
-------

``make crossings`` with ``JOBS=8`` (``scripts/crossings.sh``) on commit f7eca73,
2026-12-26, 44 bench runs in 26 minutes on 8 cores; the rows below are copied from its
``build/crossings/summary.txt``. Every bench that instantiates ``varve_core`` simulated
its extraction: the ``cells.spice`` that signoff wrote for the ``whole`` and ``trim`` runs
at slow holds the extracted devices (flat names such as ``xstage2_xtrim_lower4``), read in
``build/crossings/whole@slow`` and ``build/crossings/trim@slow``. ``signoff sim`` prints
every row as 'met on the schematic' because it runs no LVS of its own; only ``signoff
run`` signs a row off as extracted.

All 44 runs ran and every one of the 114 rows judged there was met. No block stopped
working.

Results
-------

Rows whose limit is the same at every corner; a dash is a bench not run at that corner.

==============================  ==========  =========  ===============  ============  =============
Row                             Limit       slow       fast_low_supply  slow_cap_low  fast_cap_high
==============================  ==========  =========  ===============  ============  =============
bias_mr_overdrive               >= 100 mV   222.0      248.9            --            --
bias_loop_current               0.5-3 nA    1.469      2.257            --            --
bias_vctat_slope (uV/C)         -1400/-1000 -1260.1    -1274.2          --            --
bias_open_loop_crossings        1           1          1                --            --
bias_startup_slow_ramp (%)      <= 1        3.7e-6     1.9e-5           --            --
stage_headroom (mV)             >= 25       25.21      29.24            --            --
stage2_d3_vds (mV)              >= 143      172.1      147.5            --            --
stage1_phase_margin (deg)       >= 45       87.4       87.8             87.7          87.5
stage2_phase_margin (deg)       >= 45       82.0       81.2             80.7          82.4
psrr_100hz at 1.4 V (dB)        >= 30       41.47      43.50            41.44         43.51
psrr_1mhz at 1.4 V (dB)         >= 40       55.21      53.74            53.31         55.64
buffer_input_range (mV)         <= 1        0.145      0.023            --            --
buffer_loop_gain (dB)           >= 72       105.3      104.9            --            --
buffer_supply_current (uA)      <= 20       3.11       4.05             --            --
buffer_input_cap (pF)           <= 0.2      0.034      0.033            --            --
buffer_phase_margin (deg)       >= 45       70.7       67.1             66.1          71.5
testpath_off_leakage, worst     <= 10 pA    0.0018     0.034            --            --
keeper_order (ns)               0           0          0                --            --
switch_break_before_make (ns)   0           0          0                --            --
keeper_order_margin (ns)        >= 1        4.16       2.15             --            --
function_corners, VREF (V)      0.6-0.9     0.7598     0.7491           0.7598        0.7491
settling (%)                    <= 1        0.0152     0.00063          0.0151        0.00069
startup_off (%)                 <= 1        0.0077     0.0060           0.0077        0.0059
restart_from_settled (uV)       <= 10       0.5        0.3              0.5           0.5
test_mode_step (mV)             <= 1        0.290      0.186            0.258         0.280
tc, best code (ppm/C)           <= 60       13.13      10.79            --            --
trim_span, best code            1-62        9          15               --            --
trim_monotonic, reversals       0           0          0                --            --
trim_upturn (mV)                +-1         0.617      0.303            --            --
trim_slope_below (uV/C)         >= 50       83.7       115.9            --            --
trim_slope_above (uV/C)         >= 50       203.4      152.6            --            --
trim_step_at_code_0 (uV/C)      <= 14       12.70      12.41            --            --
==============================  ==========  =========  ===============  ============  =============

The buffer's phase margin is the worse of its two loads and of 1.4 V and the corner's
supply; the start-up rows are the worst of their two temperatures. function_typical
(0.675 to 0.825 V) read the same VREF as function_corners and was met at all four.

The ``settle`` bench reads VREF 5 ms after a 10 us supply ramp three times: from
discharged nodes, and after the supply has been taken from the settled state to 0 V for
1 ms and for 100 ms. The settling row is the worst of the three. Its parts, in %, at the
crossings of supply and process:

===================  ======  =========  =========  ==========  =========  =========  ==========
Corner               Supply  Cold 0 C   1 ms, 0 C  100 ms, 0 C Cold 70 C  1 ms, 70 C 100 ms, 70 C
===================  ======  =========  =========  ==========  =========  =========  ==========
slow                 1.4 V   0.0108     0.0152     0.0011      0.0042     0.0035     0.00083
slow_high_supply     1.95 V  0.00091    0.0066     0.0048      0.0054     0.0074     0.0052
typical_low_supply   1.4 V   0.0025     0.00049    0.00016     0.0012     0.0010     0.00028
typical_high_supply  1.95 V  0.00005    0.00089    0.00062     0.0018     0.0018     0.0014
fast_low_supply      1.4 V   0.00063    0.00001    0.00001     0.00037    0.00028    0.00008
===================  ======  =========  =========  ==========  =========  =========  ==========

At the three start-up corners the rows were settling 0.0025, 0.0018 and 0.0074 %,
startup_off 0.0067, 0.0067 and 0.0077 %, restart_from_settled 0.2, 0.3 and 0.4 uV and
bias_startup_slow_ramp 8.1e-6, 8.8e-6 and 4.0e-6 % (typical_low_supply,
typical_high_supply, slow_high_supply). ff at 1.95 V and tt at 1.8 V, both at 0 and 70 C,
are the locked fast and tt corners, which CI runs.

Where the margin is small
-------------------------

- ``stage_headroom`` at slow, 25.21 mV against 25 mV. This corner is the locked slow
  corner, so CI's ``signoff run`` judges the same case; at fast_low_supply the headroom
  has 4.0 mV more.
- ``stage2_d3_vds``, 147.5 mV at fast_low_supply against 143 mV, is the lowest VDS(D3) of
  the crossings, 4.5 mV above its limit.
- ``test_mode_step`` is largest at slow, 0.290 mV, and 0.280 mV with the MIM capacitors
  high against fast transistors.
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
