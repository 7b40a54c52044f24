Test path
=========

The test path brings VREF, VCTAT or VPTAT1 out on the test pin. varve_mux has one
transmission gate a probe, varve_buffer is the two-stage Miller follower that drives the
pin, and varve_ctrl decodes the pins into the gate selects, the follower enable and the
keeper switches. The mux and the keeper sit at the follower, so the long wires from the
core carry the probed nodes and pg, and the follower input (inp) carries about 28 fF: the
half-width input pair (20/0.35), the mux and keeper junctions and 5 fF of wire.

VCTAT (about 0.7 pF) and VPTAT1 (about 3.2 pF) are nano-ampere nodes that need
milliseconds to recover from a kick, and a femtocoulomb on either moves VREF by roughly
0.08 mV 1 ms later. The design therefore keeps the charge that a probe change puts on
them to a few femtocoulombs. We do that in three ways: inp waits close to the level of
the probe it will meet, the order of the switches is fixed by construction, and the mux
nMOS are the narrowest the kit allows.

Keeper
------

varve_keeper holds inp whenever no mux gate is closed. It has two levels, each a
diode-connected nMOS stack fed by its own copy of the bias loop current from pg (one
pfet_01v8 1/8 unit, about 1.9 nA at tt), with 0.8 pF of cap_mim_m3_1 so that the charge
that inp brings back from a probe barely moves the level.

.. list-table::
   :header-rows: 1

   * - Level
     - Serves
     - Diode
     - Above VCTAT, tt / ss 0 C / ff 70 C
   * - low
     - VCTAT, VREF and the off state with probe_sel 0, 1 or 3
     - nfet_01v8 3/20
     - 78 / 72 / 88 mV
   * - high
     - VPTAT1 and the off state with probe_sel 2
     - four nfet_01v8 0.6/20 in series
     - 210 / 197 / 231 mV

The levels were read from a transient of varve_bias and varve_startup with the diodes
attached, schematic, at each corner. The high level's step above the low one is PTAT, as
VPTAT1's is. In a transient of varve_core alone at the same corners, VPTAT1 sat 176, 162
and 200 mV above VCTAT.
Each level reaches inp through an nfet_01v8_lvt of 0.42/0.15, the smallest channel, so
that it leaves little charge on inp when it lets go. The low threshold is needed to pass
the high level at 1.4 V. The keeper adds two branches of one loop current each to the
supply current.

Order of the switches
---------------------

Each decoded request runs down a chain of twelve sky130_fd_sc_hd__clkdlybuf4s50_1 cells
with taps after 3, 9 and 12 cells. Every node of the chain enters the decode, not only the
taps, so the logic sees how long a request has been high or low without a gap. Yosys
cannot merge these cells, because they are kit cells that abc never sees.

.. list-table::
   :header-rows: 1

   * - Output
     - Rises
     - Falls
   * - sel[i]
     - when request i has been high down the whole chain, up to tap 3
     - as soon as request i drops
   * - hold_low, hold_high
     - when each request is either low from the input through tap 1, or high but still
       low from tap 2 through tap 3
     - as soon as a dropped request returns, or a new one reaches tap 2
   * - en
     - with any request
     - when the dropped request has passed tap 3

So on entry the follower starts at once, the keeper lets go at tap 2 and the gate closes
three cells later. On exit the gate opens first, the keeper takes over three cells later, and the
follower stops last. On a direct change between two probes in test mode the old gate
opens, the keeper holds inp at the new probe's level for six cells, and then the new gate
closes. The choice of level runs down an aim line of three more cells, and a level
connects only while the whole line agrees, so the two keeper switches never conduct
together either, even when probe_sel glitches.

A request shorter than the chain closes no gate. A gap in a request, for example a drop
of test_en or a probe_sel that leaves its code and comes back, opens the gate at once and
keeps it open until the gap has left the last cell. The keeper comes in during a gap only
while the gap spans the input through tap 1, or, once the request is back, tap 2 through
tap 3. A long gap therefore acts as an exit followed by an entry, a short one may not let
the keeper in at all, and either way the keeper and the gate stay about three cells
apart. With a 2 ns drop of test_en at tt (the ``order`` bench), the gate opened 0.2 ns
after test_en fell, the keeper came in 1.3 ns after that, and the gate closed again
5.5 ns after test_en had returned. Note that the cells can widen a low pulse as it runs
down the chain. At slow the same drop was 5.2 ns wide at tap 3 (a copy of the ``order``
deck, kept outside the project), so it let the keeper in for about 1 ns as it passed
from tap 2 to tap 3.

With test_en low every select and en are low whatever probe_sel holds, and probe 3 leaves
the follower off.

The place-and-route flow must mark every delay cell and the six trim buffers dont_touch
(instances ``delay_line*``, ``aim_line*`` and ``trim_buffer*``). The stock OpenROAD flow
runs remove_buffers in global placement by default (GPL_TIMING_DRIVEN), and that would
take the order of the switches with it. An OpenROAD script kept outside the project read
``build/logic/varve_ctrl.v`` and ran remove_buffers: all 39 clkdlybuf4s50_1 and all six
buf_2 went, and with set_dont_touch on the three patterns all 83 cells stayed.

The gate is not held back until the follower has settled, which takes 15 to 55 us
(``follower`` bench).
The follower therefore draws a few femtocoulombs from the probe as it starts, and the
keeper levels were chosen with that charge in place.

Results
-------

Figures are from ``signoff sim`` of the named bench on the schematic, at tt (1.8 V,
27 C), slow (ss, 1.4 V, 0 C) and fast (ff, 1.95 V, 70 C).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
   * - ``testmode``, worst VREF move 1 ms after an event (mV)
     - 0.24
     - 0.29
     - 0.24
   * - ``order``, time the keeper and a gate conduct together (ns)
     - 0
     - 0
     - 0
   * - ``order``, time two gates or the two keeper switches conduct together (ns)
     - 0
     - 0
     - 0
   * - ``order``, least margin between keeper and gate (ns)
     - 1.33
     - 3.83
     - 0.97
   * - ``follower``, charge on entry over the step from the keeper level (fF)
     - 33.0
     - 33.7
     - 31.4
   * - ``current``, supply current with test mode off (nA)
     - 36.2
     - 26.4
     - 46.0

The ``testmode`` bench enters probe 1 5 ms after power-up, changes directly to 0, 2, 1,
2, 0 and 1 a millisecond apart, leaves, and enters probes 0 and 2 after 5 ms off each.
The power-up takes most of its 87 s at tt, so it runs once, and ``--at first=0 --at
second=2 --at third=1`` (or any other order of the three probes) rotates it.

The ``order`` bench drives the logic, mux, keeper and follower through every edge of
test_en and probe_sel, with the two bits of a change switching together. It then drops
test_en for 0.6, 2 and 5 ns and twice for 2 ns 20 ns apart while probing VCTAT, changes
to VPTAT1 through 0.5 ns of probe 0, and sends probe_sel from 2 to 3 and back within
1 ns. A switch counts as conducting from 0.2 V below its threshold, the kit model's vth
at each time point. The VREF gate needs that slack, because at ss and 1.4 V its nMOS
passes VREF with a VGS just under threshold. The margin row is asked at slow only, and
the fast figure is given for comparison.
