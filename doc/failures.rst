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
   *Seen:* best-code box coefficient of 130.7 ppm/C (``trim`` bench, tt), and 163.9 ppm/C
   at slow in the first CI run.
   *Cause:* junction leakage of the trim bank, confirmed by an A/B of VREF at 70 C with and
   without the junction areas of both stages and the trim (ad, as, pd and ps set to 0). In
   the first cut the drains of all 63 trim units sat on d1, and the node between each off
   segment and its source switch drew its units' junction leakage through them, all of it
   out of d1 and s1 against a D1 branch of 0.8 nA. The A/B read 11.46, 10.55 and 8.18 mV
   at codes 0, 16 and 63 (tt, ngspice decks kept outside the project).
   *Fix:* each segment now sits between two nfet_01v8 switches on its bit, one to d1 and one
   to s1, and both of its islands are pulled up by a pfet_01v8 on the same bit, to a clamp
   line that a bias unit feeds from the supply (see the entry on supply coupling below).
   An off segment's junctions then leak from the supply, and its switches see VGS of
   -V(d1) and -V(s1). The D1 branch carries 1.2 nA (three tail units), and the first
   stage's input pair has two fingers. The ``trim`` bench now reads an upturn of 0.74, 0.85
   and 0.63 mV at its best code (tt, slow, fast), within the 1 mV row, and the best-code
   coefficient is 14.3, 15.2 and 13.7 ppm/C. Over 16 mismatch samples a corner the
   coefficient reads 11.2 to 21.2 ppm/C, the best code 8 to 23, with no reversal
   (``trim`` bench, 48 samples). What leaks from the on units is still over the 0.5 mV
   share at every code but code 0 at fast (next entry).

Junction leakage share over 0.5 mV
   *Seen:* the ``junctions`` bench (70 C, schematic) reads the shift in mV that the
   junction areas of both stages and the trim cause in VREF:

   ====== ======= ======= =======
   Corner Code 0  Code 16 Code 63
   ====== ======= ======= =======
   tt     0.55    1.69    5.09
   slow   0.65    1.98    5.99
   fast   0.48    1.48    4.45
   ====== ======= ======= =======

   against 0.5 mV.
   *Cause:* an on unit's own junctions, 0.32 pA on its drain island and 1.08 pA on its
   source island at 70 C (two fingers of 4.8 um), leave d1 and s1 through the on switches.
   One picoampere drawn out of d1 moved VREF by 0.11 mV and one out of s1 by 0.066 mV with
   the first cut's 0.8 nA branch (tt, 70 C, decks kept outside the project), and each on
   unit now adds about 0.07 mV. The leakage share grows with the code, and no fixed load
   on the D2 side can balance it at both ends of the range.
   *Tried:* first, the switched and clamped segments alone, with the first cut's currents:
   1.53, 3.23 and 8.37 mV at codes 0, 16 and 63 (tt, decks kept outside the project).
   Second, narrower units of the same area (two fingers of 2.4 um, L = 4.8 um): 1.15, 2.06
   and 4.78 mV, but at a quarter of the W/L the bench copy of ``headroom`` read 14.1 mV on
   the tail at slow and 16.3 mV on D3 at fast, against 25 mV. So the margin went into
   current instead: with the D1 branch at 1.5 times its current (tail, D3, D4, M1, M2, C1,
   C2 and the D1 cascode scaled with it) the A/B read 1.22, 2.35 and 5.76 mV, and the tail
   at slow and D3 at fast kept 27.0 and 25.2 mV. Third, fingers. The kit's junctions leak
   mostly along the diffusion edge away from the gate, so the first stage's 140 um input
   pair got two fingers (its share went from 0.65 mV to 0.01 mV at code 8), and trim units
   of four fingers leaked 1.10 pA against 1.40 pA. The table above has the two-finger
   units: four fingers of 2.4 um raised VGS of D1 by about 3 mV in the kit's models and
   left the tail at slow and D3 at fast 0.6 and 1.3 mV short of the headroom rows.
   *Fix:* none that fits. The on units' leakage is set by their area, which the carry
   fixes, and by the branch current, which the headroom fixes. The row stays unmet and
   listed in ``signoff/pending``, and the upturn row holds at the best code.

Short PTAT slope of the second stage
   *Seen:* with the junction areas of both stages and the trim at zero, the end-point slope
   from 0 to 70 C at tt was -234, -128 and -23 uV/C at codes 0, 16 and 63 (decks kept
   outside the project), so the slope crossed zero only past code 63.
   *Cause:* the log argument of VGG2 was short of one e-fold (about 96 uV/C).
   *Fix:* D2 is one unit against D1's eight base units (four before), which adds about
   133 uV/C, and D6 is 64 um against D5's 80 um, which takes back about 20 uV/C. Both only
   move s2 and VREF. The ``trim`` bench reads its best code at 14, 10 and 17 (tt, slow,
   fast), with a slope range of 112.2 and 163.4 uV/C below and above it at tt. VREF at mid
   code rose by about 35 mV, to 0.754 V at tt (``whole`` bench).

Supply coupled into VPTAT1 through the off trim units
   *Seen:* with the off islands pulled to vdd itself, PSRR at 100 Hz read 32.9 to 34.7 dB
   (``psrr`` bench, 1.4 V, mid code, three corners), against 52 to 60 dB before the trim
   segments were clamped. A copy of the slow deck read 27.2 dB at code 0 and 54.1 dB at
   code 63, under the specification's 30 dB at low codes.
   *Cause:* an off segment's islands followed vdd through their pull-ups, and its units'
   gates sit on VPTAT1, so their gate overlap coupled the supply into VPTAT1. The more
   units are off, the worse the rejection.
   *Fix:* the pull-ups' sources sit on a clamp line in varve_nstage, where a bias unit on
   pg with a cascode on pc feeds a pfet_01v8 diode to vss. The line holds one VSG above
   vss (0.89 V at slow), away from the supply's ripple, and still carries the islands'
   leakage from the supply. PSRR at 100 Hz now reads 46.6, 44.9 and 46.4 dB at mid code
   (``psrr``, tt, slow, fast) and 41.9, 40.6 and 41.2 dB at code 0 (``psrr_code0``, a new
   project row). The line costs one bias unit, and the supply current at tt is 32.2 nA
   (``current``).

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

Start-up that failed after a power-down
   *Seen:* with the supply settled, taken to 0 V for 1 ms and ramped back in 10 us, VREF
   was 39.6 % low 5 ms after the ramp at slow and 0 C, 44.0 % after 100 ms off, and
   0.53 % after 1 ms off at 70 C, while the start from discharged nodes read 0.141 %
   (``settle`` bench of commit f55abea, extracted core, ``signoff sim ... --corner
   slow``). No bench had powered the circuit down and up again.
   *Cause:* the injector was a long pMOS with its gate on a node, hold, that only leakage
   pulled down and a gate capacitor held. Through the power-down hold stayed near 0.4 V,
   clamped by the sense device's drain junction to its well, and the ramp coupled it up
   to 0.6 V, so the injector gave little current. The pc line was coupled up near vdd,
   and its diode chain was fed only by MNP from a falling VCTAT, so every pMOS cascode
   stayed off. MN1 meanwhile pulled pg down, and the sense device, a unit on pg, read
   that as a running loop and pulled hold above 1 V, which held the injector off.
   *Fix:* hold now sits on a pMOS in accumulation whose well is hold, about 0.2 pF to
   vdd, so every supply ramp lifts it to within about 0.2 V of vdd, and a power-down
   pulls it below vss, where the well junction stops it. The sense is a unit on ng under
   a cascode on nc, and both lines take their current from devices on pc, so the sense
   stays off while pc sits near vdd. The injector is an nfet_01v8_lvt follower from vdd
   into VCTAT. After 1 ms and 100 ms off the same bench reads 0.015 % and 0.0011 % at
   slow and 0 C, and the start from discharged nodes 0.011 % (CI run of 91b99ce).
   ``make crossings`` on f7eca73 ran the restarts at tt and ss with 1.95 V and at tt and
   ff with 1.4 V, at 0 and 70 C, and every one settled within 0.008 % (doc/crossings.rst).
   *Then:* the first trial had a pfet_01v8 leak on hold and no sense cascode. Its
   operating point at ss, 1.95 V, 0 C came out dead (VREF 0.23 mV), because in DC only
   leakage sets hold, and that pMOS leaks about 1e-20 A at ss and 0 C. An nfet_01v8_lvt
   at VGS = 0 from vdd now leaks hold up (about 12 fA at 0.3 V at ss and 0 C, 29 pA into
   the sense at ff and 70 C), and the operating point there is the running one (VREF
   0.7600 V). With the supply ramped over 1 s, varve_bias with the start-up reaches its
   loop current at ss, tt and ff; at ss and 0 C it stays at 9 fA without the start-up.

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

Drawn fingers in another model bin
   *Seen:* with every schematic device given the finger count of its drawing, the bias
   loop's 8/8 devices in fingers of 4 um moved the best trim code at tt from 14 to 19 and
   the upturn there from 0.74 to 1.08 mV, and to 1.18 mV at slow, against 1 mV (``trim``
   bench without samples, schematic).
   *Cause:* under signoff's settings ngspice bins a device by the width of one finger
   (doc/layout.rst), so a 4 um finger takes the 3 to 5 um bin. VCTAT read 0.3387 V
   against 0.3355 V (``core`` bench of signoff/core.toml, tt) with another slope, more trim
   units are on at the new best code, and their junctions leak into d1 and s1.
   *Tried:* halves of 8/16 in parallel, which stay in the bin of the 8/8 device: best code
   14 and an upturn of 0.73 mV at tt, but the second stage's tail kept only 24.0 mV over
   4VT at slow, against 25 mV (``headroom`` bench deck, schematic, run outside signoff).
   *Fix:* the five 8/8 devices are drawn as single 8 um fingers, and the schematic keeps
   them as they were. MN1 and MN2 are no longer common-centroid.

Second-stage tail against the fingers of D5
   *Seen:* with D5 and D6 of the second stage in fingers of 8 um the tail kept 23.0 mV over
   4VT at slow, against 25 mV (``headroom`` bench deck, schematic, run outside signoff).
   *Cause:* VDS(D3) = VGS(F3) + VGS(D3) - VSG(D5), and VSG(D5) falls as its fingers get
   narrower. The tail sits VDS(D3) below s1, so it loses what D3 gains, and at slow it has
   the least to spare. The one 80 um finger of the first schematic can't be drawn.
   *Fix:* fingers of 16 um, five for D5 and four for D6. The tail keeps 25.2 mV at slow
   and D3 26.9 mV at fast (``headroom`` bench).

First-stage D3 and D4 in two fingers
   *Seen:* VSD(D4) 12.5 mV over 4VT at fast, against 25 mV, with D3 and D4 each drawn as two
   fingers of 2.5 um for a common centroid (``headroom`` bench deck, schematic, run outside
   signoff).
   *Cause:* the 2.5 um fingers take the 1 to 3 um bin, and VSG(D4) sets VSD(D4).
   *Fix:* one 5 um finger each, side by side.

Sinks K3 and K4 in halves
   *Seen:* the second stage's tail 22.7 mV over 4VT at slow, against 25 mV, with K3 and K4
   each as two 0.5/16 halves in parallel (``headroom`` bench deck, schematic, run outside
   signoff).
   *Cause:* the halves share the bin of the 0.5/8 device but carry 17 % more at ss (a deck
   kept outside the project). That lifts VGS(F3) and so VDS(D3), which the tail gives up.
   *Fix:* K3 and K4 stay whole and are not common-centroid.

Keeper and gate together across a gap in a request
   *Seen:* a design review found that a drop of test_en shorter than the delay chain, or a
   probe_sel that left its probe and came back within it, let the keeper conduct while
   the gate was closed again. Its decks, by the ``order`` bench's own rule, read 0.71 to
   0.79 ns of overlap at tt and 1.74 to 1.95 ns at slow (drops of 0.6 to 5 ns, a 1 ns
   return of probe_sel), and a 2 ns drop while probing VCTAT moved VREF 0.62 mV 1 ms later
   at tt. Two such drops 20 ns apart moved it 1.20 mV, over the 1 mV of test_mode_step.
   The ``order`` bench with the gaps below, run once on the old logic at tt, read 3.69 ns
   of keeper overlap (schematic).
   *Cause:* the select was the request and tap 3, so it closed again the moment the
   request returned, because tap 3 still carried the old request. The keeper window was
   decoded from the request and a single tap, and opened when the gap reached tap 2.
   The positive pulses that the first bench drove could not show this.
   *Fix:* every node of each chain enters the decode. A select closes only while its
   request is high down the whole chain, and the keeper conducts only while each request
   is low from the input through tap 1, or high but still low from tap 2 through tap 3.
   The level choice needs its whole aim line in the same way. The ``order`` bench now
   also drops test_en for 0.6, 2 and 5 ns and twice for 2 ns 20 ns apart, changes probe
   through 0.5 ns of an intermediate code, and sends probe_sel from 2 to 3 and back
   within 1 ns. It read no overlap at tt, slow and fast, with least margins of 1.33, 3.83
   and 0.97 ns, and ``testmode`` read 0.24, 0.29 and 0.24 mV (schematic). A copy of the
   ``testmode`` deck with one 2 ns drop of test_en while probing VCTAT, kept outside the
   project, read 0.31 mV for the millisecond after the drop at tt, against 0.08 mV with
   no drop. Two drops 20 ns apart were not run in that deck.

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

Trim search with clamped islands
   *Seen:* with the islands' voltages copied into the nodesets from code 32, the 27 C
   session of codes 32 to 63 fell back to gmin stepping at nearly every code, and with the
   islands left out the 15 C session did the same, about 7 s a point (tt). Once the
   islands hung on the clamp line, sessions that started every island at d1 or s1 fell
   back at 15 to 31 codes, and a run took 5.3 minutes at tt.
   *Cause:* an island sits at d1 or s1 with its bit high and on its pull-up level with it
   low. Copied from another code it starts on the wrong level, and left out it starts at
   0 V. An off island also settles slowly behind a weak pull-up: with L = 1 um the pull-ups
   run near threshold at the clamp's VSG.
   *Fix:* the pull-ups are 0.42/0.15 um, the codes are solved in four groups by their top
   two bits, and an island starts on the clamp line where its bit is low at every code of
   the group, and at d1 or s1 otherwise. No session then fell back apart from the anchor,
   and a run took 74 s at tt beside a run at slow (68 s), and 72 s at fast.

Core model with one slope factor in the second stage
   *Seen:* with one slope factor for the whole of VGG2 and a leakage term fitted beside
   it, the model missed the extracted core by up to 4.1, 4.3 and 4.0 mV at code 0 and
   70 C (tt, slow, fast; a fit script run on the ``model`` bench's operating points),
   against the specification's 3 mV. The gap ran as a slope, +2.2 mV at 0 C to -4.1 mV at
   70 C at code 0 (tt), and the fitted leakage's activation energy came out at 0.53 eV.
   *Cause:* at tt the slope of VGG2 over 0 to 40 C grows by 98 uV/C for each e-fold of
   D1's units from code 0 to 63, a slope factor of 1.14, while its slope at code 0 alone
   asks for 1.37 on the whole log argument. The cross pairs' part of VGG2 is the
   difference of the input pair's sources, and it reaches the output through the pair's
   body effect, so it runs at a larger factor than the input pair's own log, which
   carries the trim. One factor for both traded the code dependence against the
   temperature slope.
   *Fix:* the model has n2 for the input pair and n2_cross for the cross pairs. The
   fit then gives 1.16 and 1.75, a leakage activation energy of 1.13 to 1.19 eV, and the
   bench reads 0.52, 0.46 and 0.58 mV (tt, slow, fast, extracted), and 0.50, 0.42 and
   0.56 mV at code 16, which the fit does not see.

Settling reference inside a slow tail
   *Seen:* the ``settle`` bench took VREF's final value at 20 ms. A tail that is still
   moving there, such as a floating trim island that discharges through its units' gates
   for tens of milliseconds at 70 C, would pass against it.
   *Fix:* the final value is taken at 100 ms, and the bench prints the drift over the last
   20 ms and the change after 20 ms. With the clamped islands the change after 20 ms is
   5.5 uV at most (slow, 70 C) and the error at 5 ms 0.028 % at most (slow, 0 C).
   *Then:* a 100 ms transient of the whole circuit on the extracted core took 12 to 17
   minutes at a crossing corner (``make crossings`` on commit 3b9f478), the longest run of
   all. The bench now takes the final value from an operating point at the full supply,
   solved with abstol 1 fA, and runs the transient only to 5.2 ms. The operating point is
   the state that any tail ends in, and a dead or false state there fails the row by its
   size. ``signoff sim signoff/varve.toml settle --corner tt`` and ``--corner slow`` gave
   the same figures as the 100 ms transient: at tt 0.0026 % (0 C) and a start-up share of
   0.0053 % (70 C); at slow 0.140 % against 0.142 % at 100 ms (0 C) and a share of
   0.0038 % (70 C) in both.

Picosecond steps in the restarts at 70 C
   *Seen:* once the ``settle`` bench powered the circuit down and up again, its run at
   slow took 30 minutes at 70 C and 10 minutes at 0 C. A 20 us window from the start of a
   ramp from 0 V at 70 C took 1801 time points and 26 Newton iterations a point, and a
   repeat that saved every node put 1336 of its 1354 points in the first 2 us, with steps
   down to 1 ps (``rusage``, the extracted core alone, decks kept outside the project). The first version of the restarts also printed
   empty figures, because a vector made by ``let`` before a ``tran`` is gone once the new
   plot is current.
   *Cause:* near 0 V the devices carry femtoamperes, and the default vntol of 1 uV kept
   Newton iterating on the kit models' internal body nodes.
   *Fix:* the bench's transients run with vntol 10 uV, which cut the same window to 710
   points, and the restarts with a 200 us step limit. The run at slow and 70 C took 7
   minutes, and the figures moved by under 0.001 % at slow. Times and figures that cross
   from one plot to the next go through ``set`` strings.

Delay cells as port buffers in the logic's flow
   *Seen:* in the first run of ``scripts/logic_flow.py`` buffer_ports put a
   clkdlybuf4s18_1 on each of 13 ports of varve_ctrl (test_en, probe_sel and every output
   but trim_gate), so every select, keeper and enable pin was driven by a delay cell.
   *Cause:* with no buffer cell named, the flow's buffer_ports chose that cell.
   *Fix:* BUFFER_PORTS_ARGS names sky130_fd_sc_hd__buf_2, and the routed netlist then held
   13 more buf_2 and no other delay cell than the 39 of the chains. The 39 chain cells and
   six trim buffers were kept in both runs.

Kit timing models in Icarus
   *Seen:* the kit's Verilog without ``-DFUNCTIONAL`` stopped Icarus with 'No wire VPWR'
   in lpflow_bleeder_1, and an SDF from OpenSTA gave 'SDF ERROR' lines: instances not found
   under their escaped names (``delay_line[1].link[0].delay``), 'Chosen value not defined'
   on the header's conditions, and 'Could not find intermodpath' on wires from bus ports.
   *Cause:* the timing view of lpflow_bleeder_1 names a supply that it does not have, and
   Icarus's SDF reader takes neither escaped names nor wires from a bus bit.
   *Fix:* ``scripts/logic_bench.py`` preprocesses the kit's file and keeps only the cells
   in use, writes the netlist with plain names before OpenSTA writes the SDF, drops the
   header's conditions and the zero-delay wires, and compiles with ``-ginterconnect``. Any
   remaining 'SDF ERROR' fails the run.

Follower turn-off judged in a zero-delay run
   *Seen:* ``scripts/logic_bench.py`` on the routed netlist failed 128 checks of the
   follower turning off before the keeper connected, all in the zero-delay run. The slow
   and fast SDF runs of the same netlist passed them.
   *Cause:* without delays, en falls and hold rises in the same time step, and Icarus may
   take either event first.
   *Fix:* that check, like the switch counts, is made in the timed runs only.

Trim search in fewer sessions
   *Seen:* ``.ci/run`` on commit e5bad43 took 2882 s, against the 30 minutes that CI aims
   at. Each of the 51 trim-search runs took 3 to 4 minutes under CI's load, in 65 ngspice
   sessions of which each spends about 1.3 s expanding the netlist before its operating
   points (``rusage``: 0.28 s loading, 0.71 s subcircuit and parameter expansion, 0.28 s
   parsing, then about 0.08 s an operating point).
   *Tried:* every code solved only at 0, 27 and 70 C, and the nine codes about the code
   whose end-point slope is nearest zero at every temperature, with the chain to 0 and
   70 C in steps of 12 to 15 C that solve only each group's first code. At tt that made
   37 sessions and 72 s (the old search took 200 s at tt in a run soon after, on a machine
   a little busier), with the figures of the old search (tc 14.3978 ppm/C at code 14,
   and 9 mismatch samples within 0.001 ppm/C but one, 13.38 against 13.70 ppm/C, a Newton
   tolerance apart). At slow the session from the 15 C solution to 0 C fell back to gmin
   stepping at 10 to 15 codes of each group, and after 5 minutes the run had not finished,
   where the old search beside it took 188 s. The same 0 C session converged at every code
   from the solutions at 5 C and at 27 C of the old search, so the starting distance alone
   does not decide it.
   *Kept:* the chain in steps of 5 C with every code at every temperature.

Trim search chained by the anchor code alone
   *Seen:* with the chain in steps of 5 C the trim bench's 51 runs took 9666 s of the job
   time of the CI run of bfd3729 (58 %), about 190 s a run, and up to 411 s in slow
   mismatch samples, where 7 of the 16 codes of a session fell back to gmin stepping at
   every temperature from 20 C down (slow sample 7, codes 0 to 15).
   *Cause:* 65 sessions of about 1.3 s of netlist expansion, and 1040 operating points of
   which about 800 only decide that their code is not the best. In a group's session every
   code starts from the group's first code, and at the cold end of a slow sample the codes
   far from it did not converge by Newton.
   *Fix:* ``varve/trim_search.py`` chains code 32 alone, one point a session, out to 0 and
   70 C in steps of up to 10 C. Every code at 0 and 70 C then starts from code 32's
   solution at the same temperature, in four group sessions a temperature, as at 27 C, and
   the seven codes about the code whose end points lie closest are solved at the other
   temperatures from the chain's solution at most 5 C away. The window grows until no
   code outside it can beat its best: a code's box spread is at least the difference of
   its end points. That is 28 sessions and about 290 points. On the 51 netlists of the CI
   run of 8732ca3, six at a time, each run took 53 to 64 s and no point fell back to gmin
   stepping but the anchor's; every run chose the same best code, two needed a second
   round of one more code, tc moved by at most 0.22 ppm/C and the slopes by at most
   0.17 uV/C. The largest moves were at code 15, the last of its group: at tt sample 5,
   0 C, the old search read 736.4395 mV, the new one 736.4483 mV, and the same point at
   reltol = 1e-7 reads 736.4515 mV. ``signoff sim signoff/varve.toml trim --corner tt
   --samples 0 -j 1`` took 61 s, against 181 s for the old search the same day. The
   old search stays as ``python3 -m varve.trim_search --full``, which ``make
   trim-full-runs`` runs on the trim bench's netlists for the trim yield on transistor
   curves. The search run on those netlists is that of commit e3cfed4.

Supply current from a ten-millisecond transient
   *Seen:* the ``current`` bench took 417 s at fast in the CI run of 8732ca3, for a DC
   figure read as the average from 8 to 10 ms of a power-up transient.
   *Fix:* the bench reads the current and the test path's VREF shift at the operating
   point with abstol = 1 fA, and prints no figure where either core's VREF is not a
   working point. ``signoff sim signoff/varve.toml current`` on commit e3cfed4 with the
   change read 36.3117 nA at tt and 46.0963 nA at fast (the transient: 36.31 and
   46.0964 nA), and a shift of 49.58 uV at fast (49.3 uV at 10 ms of the transient), in 49
   and 57 s.

Layout
------

Stale top cell in the build folder
   *Seen:* a second run of ``layout/varve_core.tcl`` in the same folder printed 'Can't
   place a cell on an exact copy of itself' for every device, and the names stayed
   unset.
   *Cause:* ``load varve_core`` read the ``varve_core.mag`` that the first run had saved,
   with every device already placed.
   *Fix:* the script deletes ``varve_core.mag`` before it loads the top cell.

Instance names shared by the two stages
   *Seen:* Magic's 'New name isn't unique within its parent definition' for xc1 to xc4
   and xd34, which then kept generated names.
   *Cause:* both PTAT stages use the same device names.
   *Fix:* layout names carry the stage, for example ``xc1_1`` and ``xc1_2``.

Trim dummies with a floating gate
   *Seen:* LVS counted 21 nfet_01v8_lvt in the layout against 11 in the schematic, with
   one-gate nets left unmatched in the trim array.
   *Cause:* the tie of a dummy to its rail reached only its first finger's gate. The
   array's two-finger dummies kept a second gate on a net of its own, so netgen could not
   drop them as shorted dummies.
   *Fix:* the tie runs over the gates of every finger of the dummy. LVS then matched 219
   devices with every dummy dropped.

Estimated wire loads in the LVS schematic
   *Seen:* signoff's LVS stopped on 'the schematic holds ideal elements, which can't be
   drawn: cwire_vref, cwire_vctat, ...'.
   *Cause:* ``spice/varve_core.spice`` still carries the estimated wire capacitors that
   the extraction replaces.
   *Fix:* at first ``make layout`` wrote a copy without the ``cwire_`` lines for LVS. Now
   that ``signoff/varve.toml`` simulates the extraction, the capacitors are gone from
   ``spice/varve_core.spice`` and LVS reads it directly.

Short metal-3 spines
   *Seen:* Magic's met3.6 (minimum area 0.24 um2) on spines that joined only two tracks
   in a trial of the script on varve_startup alone.
   *Fix:* every spine is at least 0.8 um long.

Wide metal-3 strap beside the spines
   *Seen:* Magic's met3.3d (23 places) and met3.3c (5 places) next to the vss spine.
   *Cause:* the 4 um strap from the MIM's bottom plate to the vss spine counts as wide
   metal 3, which needs 0.4 um to unrelated metal 3; the next spine was 0.3 um away.
   *Fix:* the strap is 2.5 um tall.

Core over its area budget
   *Seen:* 22079 um2 for the first complete drawing (``signoff`` figure
   ``varve_core.area_um2``), against the budget of 0.02 mm2.
   *Cause:* strip tracks went over the diffusion only up to the narrowest device of a
   row, so rows that mixed 5 um and 0.5 um devices put most tracks under the devices;
   every diode took a gate track; spines sat at 0.8 um pitch, 2 um from the rows.
   *Fix:* a track goes over the diffusion wherever all strips of its net are tall enough,
   a gate on one of its own strips is tied to it above the strip, and spines sit at
   0.7 um pitch, 1.2 um from the rows: 19680 um2.

Gaps of 2 um between all cells
   *Seen:* the core grew to 152 um wide after the diode ties came in.
   *Cause:* the gate runs were looped with a variable that also held the previous
   group, so every cell looked like the start of a new well.
   *Fix:* the loop variables were renamed.

Latch-up distance in a trial of the redesigned trim
   *Seen:* Magic's LU.3 (pMOS diffusion within 15 um of an n-tap) on the first stage's
   input pair, with twelve 0.42 um pMOS pull-ups added to that row's vdd group.
   *Cause:* the pull-ups' strips could not take their tracks over the diffusion, so the
   tracks went under the devices and pushed the row's n-tap more than 15 um from the top of
   the 7 um input devices.
   *Fix:* pMOS switches get a row of their own (``PULLUPS``), left out while the list has
   none. They later moved into wells at the starts of the array rows (below).

Core over its area budget with the redesigned trim
   *Seen:* 162.1 x 154.2 um for the first drawing of the new netlists, with 45 spine
   columns right of the rows, 31.5 um of the width.
   *Cause:* the segments' island nets and the bit gates ran from the array at the bottom
   to the pull-up row at the top, and each of those spines took a column of its own.
   *Fix:* the pull-ups stand at the starts of the array rows, and the spines run over the
   rows right of the MIM, since the rows carry no metal 3: 19526 um2 (``signoff run
   signoff/core.toml --only drc,lvs``).

Gate contacts of short fingers on both sides
   *Seen:* LVS reported 'the ports gate0 and gate1 are shorted' and the same for every
   other bit, with the two pull-ups of a segment drawn as one cell of two fingers around
   a shared clamp strip.
   *Cause:* for fingers of 0.15 um the kit's cell puts the gate contacts of neighbouring
   fingers on opposite sides of the diffusion. The script takes its gate band from all
   contacts, and the gate run then crossed the strips.
   *Fix:* the pull-ups are single-finger cells.

Well spacing between the pull-up wells
   *Seen:* nwell.2a (1.27 um) in Magic and KLayout between the pull-up wells of
   neighbouring array rows.
   *Fix:* every array row starts with a well of five cells, dummies filling the free
   places, so the wells line up, and the script fills the gap between wells that line up.

Via pads of close rail strips
   *Seen:* Magic's met1.2 and KLayout's m1.2 at the dummies of the pull-up wells.
   *Cause:* both strips of a 0.42 um dummy took a via to the vdd track, and their pads
   were 0.08 um apart.
   *Fix:* the strips on a group's rail meet the track once a group, since the rail joins
   the rest.

Floating well beside the tall islands
   *Seen:* LVS reported 'port vdd lacks 2 pfet_01v8 body' and an unmatched well holding
   MPC2 and the second stage's C2.
   *Cause:* in a row of well islands a vdd group gets a well of its own, and that group
   had no strip on vdd to tie its tap to.
   *Fix:* the group also holds the second stage's mirror, whose sources are on vdd.

Latch-up distance of 16 um fingers
   *Seen:* Magic's LU.3 at the tops of the 16 um fingers of the second stage's D5 and D6.
   *Fix:* an n-tap without metal runs above the gate contacts of pMOS rows with devices
   over 13 um tall.

A Magic run that did not end
   *Seen:* a build still running after 15 minutes, at 3.5 GB.
   *Cause:* the list of wells to merge had the name of a row's own list of wells, so the
   loop over a row's wells appended to the list it walked.
   *Fix:* the list was renamed.
