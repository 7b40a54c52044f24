Layout of the core
==================

varve_core is drawn by one Magic script, ``layout/varve_core.tcl``, which places the
kit's device generators in rows and paints the wires itself. ``make layout`` runs it in
batch in ``build/layout`` and writes ``varve_core.gds`` there, and ``signoff run
signoff/core.toml`` checks DRC, LVS and the extraction and simulates the extracted core.
The mux, the buffer and the logic stay schematic.

.. image:: varve_core.png

The picture is written by ``scripts/layout_png.py`` from the built GDS (``make
layout-png``).

Floorplan
---------

Devices stand in rows, each row one kind of device with a tap strip under it. pMOS rows
of the vdd well share one n-well; a pMOS whose body is its own source (MP2, the input
pairs of both stages, D3 and D4 of the first stage, D5 and D6 of the second) gets a well
island with its own tap, kept 1.27 um from every other well. From the bottom up:

========  ======================================================================
Rows      Contents
========  ======================================================================
1 to 5    trim array: the second stage's D1 units, the 63 trim units and D2
6 to 8    second stage D3/D4, F3/F4, K3/K4, tail, D1 cascode and segment
          switches; first stage D5/D6; start-up pull-down and hold capacitor;
          MN1/MN2, the other 8/8 copies of the bias loop and MNG
9 to 13   nc stack; first stage cascodes and M3/M4, MNC1, MNCD; first stage
          mirror as a cross over rows 11 to 13
14, 15    well islands: second stage D5/D6, MP2 around MP1; first stage input
          pair and D3/D4, with second stage mirror and cascodes and MPC2 beside
16 to 23  MR, its gate drive, the pc and nc sources, MPG, MPCG, start-up sense and
          injector, first stage tail, second stage M3/M4
========  ======================================================================

The 10 pF MIM sits over the rows at the left, 71 um square. Under it only metal 1, metal
2 and via 1 are drawn, so every via 2 and every metal-3 line lies in the spine column at
the right.

Wiring
------

Each row has one metal-2 track a net for its diffusion strips and one for its gates.
A strip track runs over the diffusion where every strip of its net is tall enough to
take a via, otherwise under the devices, and the strips drop to it in metal 1. Gate
tracks run above the gate contacts. Strips on a row's rail (vss, or vdd for pMOS) drop
straight to the tap strip's metal 1, which runs out to its spine. A gate on one of its
own strips, such as a diode or a dummy, is tied to that strip above its end and needs no
track. Nets that reach more than one row, and every port, get a vertical metal-3 spine
right of the rows; spines that never overlap in height share a column. Ports are
labelled on their spines.

The trim is drawn from lists at the top of the script: the unit (kind, finger width,
length, fingers), the array's members with their unit count, gate, drain and source, and
the segment switches with their terminals. nMOS switches join the second stage's row at
``SWITCHES``; pMOS ones fill the pMOS row ``PULLUPS``, which is left out while the list
has none. A new trim netlist needs only those lists changed, and the members and
switches of a redesigned trim (switches at both ends of every segment, pMOS pull-ups,
nf = 1 units of 4/5.75, three D2 units) drew DRC clean that way in a trial run, at
about 155.6 x 148.5 um, since every segment then has two nets on the spines and the
switch rows grow.

Matching
--------

Dummies stand at the ends of each matched group, with every terminal on the group's rail
or well, so that netgen drops them as shorted devices.

==================  ===========================================================
Pair                Drawing
==================  ===========================================================
MP1, MP2            MP2 in two halves on either side of MP1, each in its own well
MN1, MN2            MN2 in two 4 um halves on either side of MN1 (2 x 4 um)
D1, D2 (stage 1)    D1 in two halves of 10 fingers around D2's 20, 7 um fingers
D3, D4 (stage 1)    one strip, D3 D4 D4 D3, 2.5 um fingers
D5, D6 (stage 1)    one strip of 16 fingers of 5 um, D6's two in the middle
M1, M2 (stage 1)    a cross over three rows, M2 in the middle of the four M1 units
D1, D2, trim        one 5 x 15 array; unit pairs through the centre, each member
                    spread from the middle to the edge, seg0 in the middle
D3, D4 (stage 2)    one strip, D3 D3 D4 D4 D3 D3
D5, D6 (stage 2)    D5 in two halves of 8 fingers around D6's 16, 5 um fingers
M1, M2 (stage 2)    one strip of ten units, M1's two in the middle
F3, F4              one strip F3 F4 F4 F3 F3 F4
M3, M4; K3, K4      neighbours on a shared source between dummies
==================  ===========================================================

Three pairs are not common-centroid. M3 and M4 of each stage and K3 and K4 are single
devices of 1 um or 0.5 um, which can't be cut into pieces without going under the
kit's minimum width or into another model bin, so their centres lie one finger pitch
apart. F3 and F4 have three units each, and no
order of six fingers puts both centres at the middle; the one drawn leaves them a third
of a pitch apart. The middle row of the first stage's mirror cross has the nc stack on
its left and no dummy on its right, since a dummy there would widen the core by 21 um.

A device drawn in pieces draws each piece's own mismatch in the extraction, and each
piece takes the kit's model for its own finger width. That moves the operating point. In
the bias loop the 8/8 devices in 4 um pieces and MPC2 in 4 um pieces raise VCTAT by
3.3 mV at tt: the schematic with the same pieces reads 0.33889 V, the extraction
0.33889 V, and the schematic as it stands 0.33551 V (``signoff sim signoff/core.toml
core --corner tt``, with and without ``--schematic``).

Results
-------

From ``signoff run signoff/core.toml -j 2``:

=====================  =============================================
Check                  Result
=====================  =============================================
DRC                    no violation, Magic's full rules and KLayout
LVS                    219 devices and 12 ports match
Area                   19680 um2
Wiring capacitance     4198 fF, extracted as capacitance only
Planted fault          caught by LVS
=====================  =============================================

The core's own row simulates the extracted core alone at mid code (code 32, trim gates
through 1 kOhm) for 10 ms after a 10 us supply ramp, with gmin = 1e-15. The schematic
figures are from ``signoff sim signoff/core.toml core --schematic``, without the
estimated wire loads.

=======  ==============  ==============  ============  ==========
Corner   VREF extracted  VREF schematic  VCTAT         Supply
=======  ==============  ==============  ============  ==========
tt       0.7244 V        0.7192 V        0.3389 V      28.7 nA
slow     0.7362 V        0.7282 V        0.3817 V      21.2 nA
fast     0.7157 V        0.7145 V        0.2716 V      34.5 nA
=======  ==============  ==============  ============  ==========

VCTAT and supply current are the extraction's. The row holds VREF between 0.6 and
0.9 V at every corner. Of the 4198 fF, 455 fF sit between vref and vss, and vref sees
3.3 fF from vdd.

LVS reads ``build/layout/varve_core.spice``, which ``make layout`` writes from
``spice/varve_core.spice`` without the ``cwire_`` capacitors, because LVS refuses ideal
elements. The children are read from ``spice/`` as they stand.
