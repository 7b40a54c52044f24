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
buf_2 went, and with set_dont_touch on the three patterns all 83 cells stayed. The flow
below sets it in a hook after synthesis, ahead of the first remove_buffers.

The gate is not held back until the follower has settled, which takes 15 to 55 us
(``follower`` bench).
The follower therefore draws a few femtocoulombs from the probe as it starts, and the
keeper levels were chosen with that charge in place.

Checks of the logic
-------------------

The logic has a self-checking testbench and a reset test in Icarus Verilog, and goes
through the kit's stock OpenROAD flow. ``scripts/logic_bench.py`` runs the first two
(``make logic-bench``, or the ``logic`` bench of signoff), and ``scripts/logic_flow.py``
the flow (``make flow``, or the ``flow`` bench).

Testbench
~~~~~~~~~

``benches/logic/varve_ctrl_tb.sv`` drives the pins of varve_ctrl, which in turn drive a
behavioural stand-in of the analog side (``benches/logic/varve_pins.sv``). The stand-in
turns the pins into the states that matter to the circuit:

.. list-table::
   :header-rows: 1

   * - Stand-in output
     - Meaning
   * - gate_on[2:0]
     - a mux gate conducts: sel high or sel_b low, and an unknown counts as on
   * - keeper_on[1:0]
     - the low or high keeper switch conducts (hold_low, hold_high not low)
   * - follower_on
     - en high and en_b low
   * - inp
     - the level of the one source that drives the follower input, kept while none does
   * - test_out, test_out_driven
     - the test pin, which follows inp while the follower is on
   * - trim_code
     - the code on the trim switches, -1 while a bit is unknown

The probe and keeper levels in the stand-in are round values (VREF 0.72 V, VCTAT 0.40 V,
VPTAT1 0.58 V, keeper 0.48 and 0.61 V) that only tell the sources apart.

The bench runs these sequences, and after each one waits 100 ns and checks the settled
state: the one-hot select and its complement, en and en_b, the keeper level (high for
probe_sel 2, low otherwise), trim_gate equal to trim, and on the stand-in the probe's level
on the test pin, or the keeper's level on inp with the pin released.

- Every change between the eight states of test_en and probe_sel, each from a settled
  state and with all pins switching at once, 64 times with different trim changes, so
  that every one of the 4096 trim changes and every one of the 512 input states is
  reached. Each switch may move at most once each way, and a trim bit only if it changed.
  The follower may turn off only while the keeper already holds inp.
- Every change of two or three of those pins with the bits one after another, in every
  order, 0.2, 1 and 4 ns apart.
- Gaps in a request on each probe, from 0.05 to 55 ns: one and two drops of test_en (2, 5
  and 20 ns apart), a probe_sel that leaves for each other code and returns, and a change
  to another probe through a third code. A request of 1 ns or less from the off state must
  close no gate, because the chain is longer than that at every corner.
- 20,000 random steps with a fixed seed, holding the pins for up to 1, 20 or 100 ns.

Throughout every run, the bench fails any time in which the keeper and a gate, two gates
or both keeper switches conduct together, or a gate conducts with the follower off, and
any gate that closes on inp left at another probe's level. A zero-delay run can pass
through such states within one time step, so only states that last count.

The bench runs four times: on the RTL and on the synthesised netlist with the kit's cell
models (``-DFUNCTIONAL``, ``UNIT_DELAY`` empty), and on the synthesised netlist with the
kit's timing models and an SDF that OpenSTA writes from the slow (ss, 1.40 V, -40 C) and
the fast (ff, 1.95 V, -40 C) Liberty. The kit's combinational models have no delay of
their own, so the order of the switches, the number of times each switch moves and the
follower's turn-off after the keeper can only be judged in the two timed runs. There
every switch that turns on must stand at least one delay cell (its shortest delay in that
SDF) after the last turn-off of every switch it must not overlap. The script prints the
sum of the failed checks as ``failures``.

Reset test
~~~~~~~~~~

``benches/logic/varve_ctrl_reset.sv`` powers up 1024 copies of the logic at once, every
input state twice: once with the pins driven from time zero, and once with the pins
unknown until 10 ns. 200 ns after the pins are driven, every output bit that is x or z
counts towards ``unknown_outputs``. It runs on the RTL, on the synthesised netlist, and on
the synthesised netlist with the slow SDF. The logic has no state, so nothing can stay
unknown once the pins are known, and the test shows it cell by cell.

Place and route
~~~~~~~~~~~~~~~

``scripts/logic_flow.py`` runs the stock flow for sky130hd on ``rtl/varve_ctrl.sv``
(``make -f $FLOW_HOME/Makefile`` with ``scripts/flow/config.mk``) in its own folder under
build/. The flow's settings are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners (CORNERS)
     - slow: ss_n40C_1v40, fast: ff_n40C_1v95
   * - Constraints (``scripts/flow/varve_ctrl.sdc``)
     - virtual clock of 100 ns, input and output delays of 20 ns, 5 % derate
       (early 0.95, late 1.05), buf_2 driving the inputs, 20 fF on the outputs
   * - dont_touch (``scripts/flow/keep_cells.tcl``, POST_SYNTH_TCL)
     - ``delay_line*``, ``aim_line*``, ``trim_buffer*``
   * - Port buffers (BUFFER_PORTS_ARGS)
     - ``-buffer_cell sky130_fd_sc_hd__buf_2``
   * - Utilisation, density, seed
     - 30 %, 0.6, OR_SEED 1

The logic has no clock, so the virtual clock only puts every pin-to-pin path inside one
period. Of the ss and ff Liberty files at 1.40 and 1.95 V, the -40 C ones give the longest
path (31.2 ns against 20.6 ns at 100 C) and the shortest (0.147 ns against 0.155 ns), so
they bracket 0 to 70 C. Those paths are from OpenSTA on ``build/logic/varve_ctrl.v`` with
0.5 ns input edges and 20 fF loads, a script kept outside the project. We chose buf_2 for the port buffers because, left to itself,
buffer_ports put a clkdlybuf4s18_1 delay cell on each of the 13 ports it buffers, and its
slow edges would drive the switch gates. The trim pins get no port buffer, because their
only cell is a dont_touch buffer.

After the flow, the script runs the platform's KLayout DRC (a run-time copy of the deck on
one thread), and an OpenROAD script (``scripts/flow/report.tcl``) that reads
``6_final.odb`` with both Liberty corners and the extracted ``6_final.spef``. It checks
that every output is timed at both corners and that all 39 delay cells and six trim
buffers are still there as placed, and prints the worst setup and hold slack at each
corner. ``slack_ns`` is the least of the four. ``violations`` is the sum of the detailed
router's DRC check on the final database, the KLayout DRC markers, the antenna violations
and the signal nets with two or more pins and no wire.

The testbench and the reset test also take the routed netlist (``python3
scripts/logic_bench.py --netlist build/flow/results/sky130hd/varve_ctrl/base/6_final.v
--work build/logic/routed``). That run is not part of the ``logic`` bench, and its SDF
has no wire delay. It gave no failed check and no unknown output, with least margins of
5.211 and 0.926 ns from a keeper edge to a gate edge at slow and fast.

The flow also writes the routed netlist as a SPICE subcircuit with each net's capacitance
from the SPEF lumped to vss (``build/flow/varve_ctrl.spice``, through
``scripts/ctrl_spice.py`` with the port order of the synthesised netlist). The ``order``
bench includes that file, so the order of the switches is judged on the routed logic,
port buffers and wires included. The other whole-circuit benches still include the
synthesised netlist.

Results
-------

Figures are from ``signoff sim`` of the named bench on the schematic, at tt (1.8 V,
27 C), slow (ss, 1.4 V, 0 C) and fast (ff, 1.95 V, 70 C). The ``order`` figures are on the
routed logic with its wire capacitance. On the synthesised netlist the same bench read no
overlap and least margins of 1.33, 3.83 and 0.97 ns.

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
     - 1.32
     - 4.16
     - 0.98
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

The logic's own checks gave these figures (``signoff sim signoff/varve.toml logic -j 1``
and ``flow -j 1`` on commit 737b0ee; the clean-clone CI run of commit bfd3729 gave the same
failures, unknown outputs, slack and violations):

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - ``logic``, failed checks: RTL, netlist, netlist with slow SDF, with fast SDF
     - 0, 0, 0, 0
   * - ``logic``, least time from a keeper edge to a gate edge, slow and fast SDF (ns)
     - 4.905, 0.984
   * - ``logic``, least time between two gates or two keeper levels, slow and fast SDF (ns)
     - 3.658, 0.719
   * - ``logic``, unknown outputs after power-up: RTL, netlist, netlist with slow SDF
     - 0, 0, 0
   * - ``flow``, worst setup slack, slow and fast (ns)
     - 30.543, 54.755
   * - ``flow``, worst hold slack, slow and fast (ns)
     - 40.475, 40.096
   * - ``flow``, router DRC, KLayout DRC, antenna and unrouted-net violations
     - 0, 0, 0, 0
   * - ``flow``, delay cells and trim buffers after routing
     - 39 and 6
