Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the
specification and the plan. Each finding below was shown with a failing case.
A second review of the plan later added three cases (R1 to R3). The first cut was then
reviewed from its netlists and the data of its own trim search, and the revised plan
by one more reviewer, which added cases 12 to 18. The last column names the bench or
project row in ``signoff/varve.toml`` that covers the case; where a case is not
covered yet it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Second stage at tt, 1.8 V, 27 C. VDS of D3 is VGS(D3) - VSG(D5), about
       0.3 - 0.7 V, so D3 and D4 sit in triode, two of the three log terms
       vanish and the slope is a quarter of what the TC needs.
     - blocker
     - An nfet_01v8 source follower with its own nano-ampere sink between the
       source of D5 (D6) and the gate of D3 (D4). The nMOS/pMOS pairs stay and
       the follower adds one ratio to the slope.
     - ``headroom`` bench: VDS of D3 and D4 at codes 0, 32 and 63
   * - 2
     - Slow corner (ss, 1.4 V, 0 C). Cascoded tails cost 0.3 V and leave both
       stages 0.1 to 0.15 V short of headroom.
     - blocker
     - Single weak-inversion tails, cascodes on the mirrors only, lvt input
       devices in the second stage, and a margin of 4VT + 25 mV on every
       saturated device at codes 0, 32 and 63.
     - ``headroom`` bench at every corner; ``line`` and ``psrr`` at slow
   * - 3
     - Test mode on VCTAT at ff, 70 C. VCTAT near 0.3 V leaves a normal lvt
       pair no tail headroom, and a pMOS mirror load leaves 0.3 V of input
       range at 1.4 V. Nothing locked reads VCTAT at the pin, yet the
       production trim fits the CTAT slope from it.
     - major
     - Input pair in deep weak inversion over a weak-inversion tail, first
       stage folded into pMOS current sources, VCTAT kept within about
       0.25 to 0.45 V.
     - ``testpin`` bench on all three probes; ``follower`` sweep from 0.2 to 0.9 V
   * - 4
     - MR's gate drive from weak-inversion gate-source voltages stays below the
       pMOS threshold, so the loop current is undefined.
     - major
     - MR's gate is driven from a long pMOS in strong inversion; where 1.4 V
       does not allow 100 mV above threshold, MR runs in moderate inversion by
       design and its law is taken from a temperature sweep.
     - ``bias`` bench: MR overdrive, loop current, VCTAT slope, loop-broken
       crossings
   * - 5
     - A slow-PTAT, fast-CTAT corner trimmed about code 32. The log law leaves
       too little slope range above 32, so the best code reaches 63.
     - major
     - The typical best code sits at the log centre (near 16) with 8 base
       units, and the step at code 0 stays under 14 uV/C.
     - ``trim`` bench: best code and slope range on each side, every corner
       and 16 mismatch samples
   * - 6
     - Mismatch sample, carry from code 31 to 32. A 12 um^2 unit has a 6.2 %
       current spread, so a carry reverses in about two of three sets of 48.
     - major
     - Units of about 23 um^2 of nfet_01v8_lvt, for a 4 sigma carry.
     - ``trim`` bench: reversals and smallest step, 16 samples a corner
   * - 7
     - test_en high with probe_sel at 3 runs the follower with an open input;
       a probe change shares charge with VCTAT.
     - minor
     - The buffer enable is test_en and probe_sel not 3; the production
       procedure waits 5 ms after each probe change.
     - ``varve_ctrl`` decode; ``testmode`` bench; the test sequence in
       ``production/trim.py``
   * - 8
     - Slow corner, VREF near 0.9 V into 1 MOhm: 60 dB of loop gain leaves
       0.1 mV of the systematic budget.
     - minor
     - Follower loop gain of at least 72 dB at slow into 1 MOhm.
     - ``follower`` bench loop gain; ``testpin`` bench
   * - 9
     - The locked configuration is of kind models, which runs no DRC or LVS on
       the drawn core.
     - major
     - Once drawn, the core gets its layout key in ``varve.toml`` and a
       configuration of kind analog, ``signoff/core.toml``.
     - not built yet, listed in ``signoff/pending``
   * - 10
     - 10 us supply ramp at tt. With M3 and M4 copied from M1, each stage has a
       stable state at zero current; ngspice's default gmin hides it.
     - blocker
     - M3 and M4 of each stage take their gates from the bias block's lines.
     - ``settle`` and ``whole`` benches with ``gmin=1e-15`` at 0 and 70 C
   * - 11
     - Test path off at ff, 70 C. With inp clamped the mux leaks 7 to 48 pA
       (to vss) or 1.5 nA (to vdd) out of the probed nodes.
     - major
     - inp floats when the follower is off; mux devices have L of at least
       0.5 um.
     - ``leakage`` bench at every corner
   * - R1
     - Slow corner. The first stage must give the 0.66 V that the second stage
       needs, but its D2 side then has only 0.5 V of VSG, which asks for
       thousands of squares.
     - major
     - Held for the plan and handled in sizing. The first stage's D1 and D2 are
       140/0.35 pfet_01v8, so VSG(D2) + VSD(D4) leaves the tail its 0.12 V above
       VPTAT1 at ss, 1.4 V, 0 C. The second stage takes the VPTAT1 that the first
       stage gives, with an lvt D1 bank and short D3 and D4 whose VDS sits near
       0.15 V.
     - ``stage_headroom_low_supply`` and ``stage2_d3_vds`` rows, ``headroom``
       bench at every corner
   * - R2
     - Entering test mode on VPTAT1 from a floating inp near 0 V shares about
       1 pF with VPTAT1 and leaves VREF 2 mV off after 1 ms.
     - major
     - Held, and still open. The follower input takes 0.042 pF of charge on entry
       (``buffer_input_cap``), but VCTAT and VPTAT1 are slow nano-ampere nodes.
       Entering on VPTAT1 from inp held at VCTAT moves VREF 1.35 mV after 1 ms,
       and entering on VCTAT from inp left at the VREF level kicks VCTAT 28 mV,
       disturbs the bias lines and moves VREF 2.1 mV (single-entry decks, tt;
       inp held by an ideal switch in the first). Two attempts and the
       keeper they point to are in ``doc/failures.rst``. Listed in
       ``signoff/pending``.
     - ``testmode`` bench: every probe entered from inp after power-up and from
       each other probe's level, worst move
   * - R3
     - No row reads VCTAT or VPTAT1 at the test pin, so swapped probes or a
       follower out of range at VCTAT pass every row.
     - major
     - The ``testpin`` bench selects all three probes in turn and reports the
       worst error against the selected core node.
     - ``testpin_each_probe`` row at every corner; the planted fault with swapped
       mux gates fails it
   * - 12
     - tt, best code 10. VGG2 rises 10.5 mV above its straight line at 70 C
       (0.4, 1.2 and 3.7 mV at 40, 50 and 60 C), three times every 10 C, from
       about 80 pA of junction leakage out of d1 against a 0.8 nA branch. The
       best-code coefficient is 131 to 164 ppm/C.
     - blocker
     - Each trim segment cut from d1 and s1 by a switch at each end, its islands
       clamped while off, the D1 branch raised to 1.2 nA, and the first stage's
       input pair in two fingers.
     - ``trim_upturn`` row (within 1 mV at the best code); the A/B of junction
       areas at codes 0, 16 and 63 in the ``junctions`` bench, whose
       ``junction_share`` row is still over its 0.5 mV and listed
   * - 13
     - tt, junction areas zeroed. The end-point slope is -226, -120 and
       -16 uV/C at codes 0, 16 and 63, so without the upturn most samples put
       their best code at or past 63.
     - blocker
     - D2 of one unit against D1's eight (about 133 uV/C more), with D6 at
       0.8 of D5 to bring the best code near the log centre.
     - ``trim`` bench: ``trim_span`` and ``trim_span_mismatch``, and the
       ``trim_slope_below`` and ``trim_slope_above`` rows
   * - 14
     - Every corner. Entering test mode on VCTAT with inp left at VREF's level
       kicks VCTAT by 28 mV, and VREF is still 2.1 to 2.6 mV off 1 ms later.
     - major
     - A keeper holds the follower input while no mux gate conducts, at about
       VCTAT + 80 mV for VCTAT and VREF and about VCTAT + 210 mV for VPTAT1, the
       input pair is halved, the mux nMOS are 0.42 um wide, and the mux and
       keeper sit at the follower. One level near VCTAT alone left about 9 fC
       on VPTAT1 at entry.
     - ``testmode`` bench (``test_mode_step``): each probe entered after
       power-up, from each other probe and after 5 ms off, and left, every
       corner
   * - 15
     - One trim-search point (10 C, code 1): gmin and source stepping fail and
       the transient operating point returns VREF of 0.8 mV, which the default
       abstol of 1 pA accepts.
     - major
     - The trim search and the core's operating-point and DC benches run with
       abstol = 1e-15, and the trim search still fails a point whose nodes are
       out of order.
     - ``trim`` bench at every corner and sample with no failed point
   * - 16
     - 70 C, best code 16. Off islands cut at both ends but left floating still
       draw their leakage through the two off switches, about 3 mV of upturn.
     - major
     - Each island of an off segment is pulled up while its bit is low, so its
       junctions leak from the supply side and both switches see a negative VGS.
     - ``junctions`` bench and ``trim_upturn`` row
   * - 17
     - 10 us ramp, mid code, 70 C. A floating island discharges through its
       units' gates for about 27 ms, and the settle bench took its final value
       at 20 ms, inside that tail.
     - major
     - Islands clamped (case 16), and the final value taken from the operating
       point at the full supply, the state that any tail ends in.
     - ``settle`` bench at 0 and 70 C, every corner, which prints the final
       node voltages and the drift from 4 to 5 ms
   * - 18
     - ss, 1.4 V, entering test mode. The plain decode closes the mux gate 0.3 to
       0.5 ns before the keeper lets go, so the keeper's charge lands on the
       probed node.
     - minor
     - Each request runs down twelve kit delay cells instantiated in the RTL.
       A gate closes at tap 3 and opens as soon as its request drops, and the
       keeper conducts only between tap 1 of a dropped request and tap 2 of a
       new one.
     - ``order`` bench: ``keeper_order`` and ``switch_break_before_make`` (0 ns)
       at every corner, ``keeper_order_margin`` (1 ns) at slow
   * - 19
     - Code 0, 1.4 V. With the off islands pulled up to vdd itself, their units'
       gate overlap carries the supply into VPTAT1: PSRR at 100 Hz of 27.2 dB at
       slow against the specification's 30 dB, and 32.9 dB at mid code.
     - major
     - The pull-ups go to a quiet clamp line, one pMOS VSG above vss, fed by a
       cascoded bias unit. Found in the second stage's own runs after the
       revision, and reviewed with the test path's keeper (cases 20 and 21).
     - ``psrr_100hz_code0`` row at every corner, beside ``psrr_100hz`` at mid
       code
   * - 20
     - Test mode, a gap in a request shorter than the delay chain: test_en drops
       for 0.6 to 5 ns, or probe_sel goes 2, 3, 2 within 1 ns. The gate closes
       again as soon as the request returns while the keeper has already taken
       over, so both conduct for up to three cells (0.71 to 0.79 ns at tt, 1.74
       to 1.95 ns at slow). Two 2 ns drops 20 ns apart move VREF 1.20 mV at
       1 ms (tt).
     - minor
     - Every node of each request's delay chain feeds the decode. A gate closes
       only while its request is high all the way down the chain and opens as
       soon as it drops, and the keeper is let in only while each request is
       low through its first tap, or high again but still low from tap 2 to
       tap 3. The old logic read 3.69 ns of overlap on the extended bench (tt).
     - ``order`` bench, which drives test_en drops of 0.6, 2 and 5 ns, two 2 ns
       drops 20 ns apart, a pass through probe 0 and probe_sel 2, 3, 2 within
       1 ns: ``keeper_order`` and ``switch_break_before_make`` at every corner
   * - 21
     - Place and route of the logic. The stock flow's global placement runs
       remove_buffers, which took all 39 delay cells out of the synthesised
       netlist, so the order would rest on gate delays again (case 18).
     - major
     - The flow script marks the delay cells dont_touch (with it all 39 were
       kept in the same OpenROAD run), and the order bench runs on the routed
       netlist.
     - ``flow`` bench, which fails unless all 39 delay cells and six trim buffers
       are in the routed database, and the ``order`` bench, which includes the routed
       netlist with its wire capacitance (``keeper_order`` and
       ``switch_break_before_make`` rows)
   * - 22
     - Supply off 1 ms, slow, 0 C: VREF 39.6 % low 5 ms after the ramp. Hold
       keeps 0.4 V, and the pg sense reads the starved loop as running.
     - blocker
     - Hold lifted by each ramp, sensed on ng and nc
     - ``settle`` restarts

The review of the clamp line and the keeper also worked these cases through and found
that they hold: the islands sit on the clamp line, at least 0.2 V above d1 and s1, at
every corner and at ss and ff with 1.4 and 1.95 V at 0 and 70 C; the twelve pull-ups
draw 89 pA at ff, 1.95 V, 70 C against a 2.24 nA clamp feed; the islands follow the clamp
from about 100 us after a 10 us ramp and VREF settles within 0.044 % at 5 ms; the clamp
moves 0.164 V/V with the supply and ``psrr_code0`` still reads 39.5 dB at ss, 1.4 V,
70 C; the keeper's levels sit 72 to 89 mV above VCTAT and 32 to 47 mV above VPTAT1; the
order keeps 1.79 ns at ff, 1.4 V, 70 C; a two-bit change of probe_sel only pulses
another request for the skew; and the logic leaks 6.5 pA to 2.1 nA from slow to fast.
