Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Figures are
from ngspice runs of the named bench at tt (1.8 V, 27 C) on the schematic unless a corner
is named. Failures still open are listed in ``signoff/pending`` as well.

Circuits
--------

Supply carried into VREF through the stage-2 D1 bank
   *Seen:* PSRR at 100 Hz of 25.6 dB (``psrr`` bench, tt, 1.4 V), against a limit of 30 dB.
   *Cause:* the drain of the D1 bank and of the trim units sat on the mirror node m1, which
   follows the supply; their drain conductance fed the supply into VPTAT1's load and so into
   VREF.
   *Fix:* an nfet_01v8_lvt cascode (XDC) between m1 and the D1 bank with the trim drains,
   its gate on p5 (one VSG of D5 above s1), so the bank keeps about 0.15 to 0.23 V of VDS
   over the corners. PSRR at 100 Hz then read 52 to 60 dB over the three corners at 1.4 V.
   Two other gate choices failed: the gate on VREF (out) left the stage at zero current, and
   a gate on the bias line nc put the bank in triode.

Narrow-width effect in W-ratioed pairs
   *Seen:* current ratios off their width ratios where a pair was ratioed by width.
   *Cause:* the kit's threshold moves with W at small widths, so a ratio of widths is not a
   ratio of currents.
   *Fix:* ratios are made of equal unit devices in parallel (separate instances, no m=).

gmin leakage moved VREF
   *Seen:* VREF at code 0 of 0.6787 V with ngspice's default gmin of 1e-12 S and 0.6707 V
   with 1e-15 S; at code 32, 0.7265 V against 0.7191 V.
   *Cause:* the stage nodes carry picoampere currents, so gmin's conductance is a load on
   them.
   *Fix:* every bench of the core and the trim search run with ``gmin=1e-15``. The line and
   psrr benches first ran with the default and read VREF 7 mV high; they now set it too.

Stage-2 upturn above 45 C
   *Seen:* best-code box coefficient of 130 ppm/C (first trim search, tt) against the
   stretch row's 60 ppm/C. The second stage's VGG2 rose 6.7 mV every 10 C up to 40 C and
   then 7.0, 7.4, 8.9 and 12.7 mV.
   *Cause:* not confirmed. The likely one is leakage that grows exponentially with
   temperature against the nano-ampere bias of the second stage: the D1 bank and the 63
   trim units hold hundreds of square micrometres of junction on d1 and s1.
   *Fix:* none yet beyond the D1 fingers that share their drain, which halve the drain
   junction. The row stays unmet and listed in ``signoff/pending``.

Stage-1 cascode C1 out of saturation at fast
   *Seen:* the ``headroom`` bench read XC1 of the first stage under its 4VT + 25 mV margin at
   ff, 70 C.
   *Cause:* at the units' density XC1 took too much of the VDS that M1 and C1 share.
   *Fix:* XC1 is narrower than the units' density (W/L = 1/8), which gives it about 20 mV
   more VDS at ff, 70 C.

Stage-1 M4 cascode in triode at fast
   *Seen:* the M4 cascode (XC4) of the first stage in triode at ff, 70 C.
   *Cause:* VGS of D6 set g4 too low for XC4 and XM4 below it.
   *Fix:* D6 is one wide, short unit (10/1) with a low VGS.

No solution from W = 0.42 um at ss
   *Seen:* the ``bias`` bench at slow found no operating point with the nc line's series
   stack of W = 0.42 um, and the follower's reference stack as one 0.42/20 device gave NaN
   at ss.
   *Cause:* the kit's long-channel ss model of the narrowest devices, and its bins, which
   stop at L = 20 um.
   *Fix:* the nc stack uses W = 0.6 um; the follower's reference is five 0.42/16 devices in
   series.

Bias sink without a cascode
   *Seen:* a sink current that moved 26 %/V with the supply.
   *Cause:* the bare sink's drain followed vdd, and its output conductance moved the loop
   current more than everything else.
   *Fix:* the sink is cascoded.

Bias loop that never started with nc fed from pg
   *Seen:* the bias loop stayed at zero current after the supply ramp.
   *Cause:* fed from pg, the nc line waited for MN1, whose cascode waited for nc.
   *Fix:* nc's source copies the pc diode and not pg.

MP2 short of room after MR
   *Seen:* MP2 of the bias loop out of saturation once MR's drop was taken from it.
   *Cause:* the MP2 cascode's VSG.
   *Fix:* a wide cascode with a low VSG.

Folding sources of the follower
   *Seen:* the follower's first stage lost one side of its fold as the input pair steered
   its tail.
   *Cause:* each folding source must carry more than the whole tail, or its cascode branch
   turns off when the pair steers all of the tail to that side.
   *Fix:* three units on each folding source against two in the tail.

Entry kick on the probed node
   *Seen:* a kick of about +5 mV on the probed node when test mode was entered.
   *Cause:* the input pair's drains x1 and x2 jumped when the enable rose and coupled
   through the gate-drain overlap of XM1 onto inp and the probed node.
   *Fix:* off clamps hold x1 and x2 at vdd as well as the bias lines, so the drains barely
   move when the enable rises.

VREF move on entering test mode
   *Seen:* ``testmode`` bench (tt) worst move of 2.11 mV 1 ms after an entry, against the
   specification's 1 mV. A deck with only that entry, on VCTAT with inp left at the VREF
   level by the probe before, gives the same figure: VCTAT kicks by +28 mV, the bias lines
   follow, and VREF is still 2.10 mV off 1 ms later. The same move was read with ``reltol=1e-4``, so it is not a
   numerical effect.
   *Cause:* VCTAT (about 0.7 pF) and VPTAT1 (about 3.2 pF) are nano-ampere nodes that
   recover over milliseconds, and an entry moves up to about 20 fC onto them. On VPTAT1 a
   femtocoulomb costs roughly 0.08 mV of VREF at 1 ms. Three charges add up: inp's own
   (about 50 fF with the probe wire, times its step from the level it was left at), the
   channel of the mux nMOS as its gate rises (about +4.5 fC), and the buffer's enable, whose
   tail falls from about 0.7 V and pulls inp down (about -5.5 fC). The two last were
   split by a run with the buffer never enabled.
   *Tried:* first, an ideal capacitor on VCTAT: 1.68 mV with 5 pF and 0.46 mV with 20 pF
   (``testmode`` bench, tt). Not adopted, because 20 pF of cap_mim_m3_1 is twice the output
   capacitor's area; no run was made with a kit capacitor. Second, single entries from
   inp held by an ideal switch until the entry, in ngspice decks kept outside the project
   (tt): with inp held at VCTAT the move was 0.33 mV on VCTAT, under 0.01 mV on VREF and
   1.35 mV on VPTAT1; held at VCTAT + 77 mV, 0.09 mV on VCTAT and 0.93 mV on VPTAT1; the
   same with the input pair halved to 20/0.35 and 5 fF of probe wire, 0.20 mV on VCTAT,
   under 0.01 mV on VREF and 0.29 mV on VPTAT1.
   *Fix:* varve_keeper holds the follower input while the test path is off, and
   varve_ctrl orders its switches against the mux gates with kit delay cells. The
   ``testmode`` bench then read 0.31 mV at tt, 0.36 mV at slow and 0.29 mV at fast over
   entries after power-up and after 5 ms off, direct changes between every two probes and
   every exit (schematic). The entries that follow record what it took.

VPTAT1 entry from a keeper level near VCTAT
   *Seen:* with one keeper level at VCTAT + 78 mV, entering VPTAT1 from off drew 3.9, 6.4
   and 9.0 fC out of a VPTAT1 held at 0.55, 0.65 and 0.75 V (block deck with the logic,
   mux, keeper and follower, tt, kept outside the project). At the core's own VPTAT1 of
   0.51 V the ``testmode`` bench read -0.35 mV at tt and -0.56 mV at slow for that entry,
   about 0.08 mV a femtocoulomb, so the top of VPTAT1's range would have missed.
   *Cause:* the follower input's 25 fF times the step from the keeper level.
   *Fix:* a second level about 210 mV above VCTAT, from four 0.6/20 nMOS in series on their
   own loop current, serves VPTAT1. Its step above the low level is PTAT, as VPTAT1's is.
   The VPTAT1 entry then read -0.02 mV at tt and -0.11 mV at slow, and -0.24 and -0.26 mV
   once the mux nMOS had been narrowed (Kick of a direct probe change, below).

Keeper window too short at slow
   *Seen:* on a direct change from VCTAT to VPTAT1 at ss, 1.4 V, 0 C the follower input
   rose only from 0.354 to 0.398 V towards a high level of 0.588 V before the VPTAT1 gate
   closed (``order`` bench deck at slow with node prints, kept outside the project).
   *Cause:* the keeper was on for about 1 ns, and its nfet_01v8 switch with the source at
   0.59 V and the gate at 1.4 V sat below threshold.
   *Fix:* nfet_01v8_lvt switches and a window of six delay cells between taps 1 and 2. The
   input then reached 0.553 V in the same deck.

Kick of a direct probe change after the keeper
   *Seen:* ``testmode`` bench worst moves of 0.56 mV at tt and 0.64 mV at slow, all on
   direct changes, while entries from off stayed under 0.35 mV.
   *Cause:* the channel charge of the mux nMOS (W = 1 um) on turn-on and turn-off, of which
   a direct change brings both, and the follower, which on a change is already running and
   takes back less charge than when it starts from off.
   *Fix:* the mux nMOS at W = 0.42 um, about half the channel charge. The bench then read
   0.31 mV at tt, 0.47 mV at slow and 0.29 mV at fast.

Delay cell that leaks at ss
   *Seen:* ``current`` bench 258 nA at slow against 20.9 nA before the delay chains, and an
   operating point of one sky130_fd_sc_hd__dlygate4sd3_1 drew 6.0 nA at ss, 1.4 V, 0 C and
   55.9 nA at ss, 1.4 V, 70 C (0.01 nA at tt).
   *Cause:* its pfet_01v8_hvt of 0.42/0.5 um carries 6 nA with a VSG of 0 V in the kit's ss
   model. clkdlybuf4s50_1, clkdlybuf4s25_1, dlygate4sd1_1, dlygate4sd2_1 and the
   dlymetal6s cells drew under 0.01 nA in the same deck.
   *Fix:* the chains use sky130_fd_sc_hd__clkdlybuf4s50_1. The bench then read 23.7 nA at
   slow.

Benches and tools
-----------------

ngspice alter of a vector parameter
   *Seen:* ngspice rejected an ``alter`` that set several gate sources from one vector.
   *Fix:* one ``alter`` per source, and later a swept code source with B-sources for the
   six bits.

Trim search run time
   *Seen:* 12.5 minutes for one run of the first trim search (64 codes, 15 temperatures
   each), too long for 51 runs in CI.
   *Cause:* every DC point of the core costs a full operating point: Newton from the last
   point of a ``dc`` sweep never converges at gmin = 1e-15, and ngspice falls back to gmin
   stepping of about 2800 iterations a point. This held for a 10 uV supply step, with itl2
   raised to 5000, with other abstol, reltol, pivtol, rshunt and chgtol settings and after
   a ``tran``. The bias block alone shows it, and breaking its loop (VCTAT to MNP to pc to
   the nc stack) cures it; where in ngspice's sweep continuation it fails was not found.
   A first fix swept all codes at 27 C and full temperature sweeps only near the predicted
   best code: about 4 minutes a run.
   *Fix:* the search solves operating points (``op``) started from ``.nodeset`` lines of
   every node, taken with ``print all`` from the solution at code 32 of the nearest
   temperature already solved: one ngspice session a temperature, from 27 C down to 0 C and
   up to 70 C in 5 C steps, all 64 codes each. At tt a session took 2 to 12 s, the whole
   search about 50 s, and all 64 codes get all 15 temperatures. Nodesets from 27 C used at
   every temperature in one session fell back to gmin stepping at 41 of 960 points and
   reached a dead state at one; stepping 5 C a session fell back at none. The sessions were
   later split in two by the top code bit (next entry).

Trim search at slow
   *Seen:* at ss the sessions of the trim search took 4 to 5 minutes each, about 75 minutes
   a run, because 29 of the 64 codes in each fell back to gmin stepping.
   *Cause:* the nodesets from code 32 held the node between the 32-unit segment and its
   switch at its on level, while codes 1 to 31 have that switch off. Leaving the segment
   nodes out cured those codes but left code 32 at 0 C in the dead state, after gmin and
   source stepping had both failed.
   *Fix:* each temperature runs in two sessions, codes 32 to 63 started from the solution
   at code 32 and codes 0 to 31 from the solution at code 0 of the temperature before. At
   27 C the lower half starts from code 32's solution with the segment nodes left out.
   A slow run then fell back at 23 points, all at 0 C, and took about 4 minutes beside
   seven other runs; the 16 slow samples fell back at up to 82 points, again at 0 to 10 C.
   Stepping 2.5 C instead of 5 C into 0 C, itl1 = 20000 and abstol of 1e-11 or 1e-10 did
   not lower the count at 0 C. The ``ng_nomodcheck`` setting in the ``.spiceinit`` that
   signoff writes is part of it: without it, a one-session deck at 20 C fell back nowhere,
   but signoff's settings stand for every run. The tt run took 1 minute 52 s in a whole
   ``signoff run``.

Accuracy of VREF at the default reltol
   *Seen:* operating points of the core from nodesets differed from gmin-stepped ones by up
   to 0.36 mV in VREF at reltol = 1e-3.
   *Cause:* the stage nodes are about 1e8 Ohm (1 pA into VPTAT1 moves VREF 199 uV), and at
   reltol = 1e-3 Newton stops once a step is under about 0.7 mV.
   *Fix:* the trim search runs at reltol = 1e-4 with itl1 = 2000: points then repeat to
   tens of microvolts (code 32 at 40 C: 0.718367 V started from 35 C, 0.718329 V started
   from 27 C). reltol = 1e-5 fell back to gmin stepping at 36 points of the 20 C session,
   and reltol = 1e-6 did not converge. The benches that take VREF from a transient still
   run at the default reltol; their VREF carries up to about 0.3 mV of this error.

False operating point with gmin stepping cut short
   *Seen:* with ``gminsteps`` set, ngspice reported 'gmin stepping failed' and 'source
   stepping failed' as warnings and went on with VREF of 0.2996 V and VPTAT1 below VCTAT.
   *Cause:* the failed stepping leaves a point that is not a solution, and ngspice does not
   stop.
   *Fix:* the default stepping is kept, and the trim search fails any point whose nodes are
   out of order (VCTAT < VPTAT1 < VREF, VREF above 0.45 V).

Measure at the end of a sweep
   *Seen:* ``line`` bench: 'measure vref_low: out of interval' at 1.4 V.
   *Cause:* a ``find ... at=`` on the first point of a DC sweep can fall just outside it.
   *Fix:* the bench reads the first and last points of the sweep and checks their supply
   values.

Follower input net named probe
   *Seen:* a deck could not read ``v(xtop.probe)``: 'no such vector', although the
   operating point listed the node.
   *Fix:* the net is named ``inp`` in varve_top, as the follower's port.

Test-path order where a gate conducts below threshold
   *Seen:* the first ``order`` bench at slow paired the wrong edges, because the VREF gate
   counted as off in test mode.
   *Cause:* at ss, 1.4 V the lvt nMOS of the VREF gate has a VGS of 0.65 V against a
   threshold of about 0.67 V with its source near VREF, and the pMOS is further off, so the
   gate passes VREF below threshold.
   *Fix:* a switch counts as conducting from 0.2 V below its threshold. This makes every
   overlap and margin figure err towards finding an overlap.

Measure of an expression in a control loop
   *Seen:* ``testmode`` bench: 'no such vector as par(...)'.
   *Cause:* ``par()`` is not read by ``meas`` in a control section.
   *Fix:* the difference is made a vector with ``let`` first, and each measure is removed
   after use so a later failed measure cannot reuse its value.
