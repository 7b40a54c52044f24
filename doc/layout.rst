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
of the vdd well share one n-well. A pMOS whose body is its own source (MP2, the first
stage's input pair, D3 and D4, the second stage's D5 and D6) gets a well island with its
own tap, kept 1.27 um from every other well, and so does the start-up's hold capacitor,
a pMOS in accumulation whose well is the hold node. From the bottom up:

========  ======================================================================
Rows      Contents
========  ======================================================================
1 to 5    trim array: the second stage's D1 units, the 63 trim units and D2; each
          row starts with a well of island pull-ups and ends in segment switches
6         second stage D3/D4, tail, D1 cascode; MNG
7         the bias loop's 8/8 devices; first stage D5/D6; start-up sense pair,
          injector and leak
8 to 10   follower square (F3, F4, K3, K4); first stage M3/M4 cross over rows 8
          and 9, cascodes C1 to C4, MNC1, MNCD; nc stack
11        nc stack
12 to 14  first stage mirror as a cross, with pieces of the nc stack
15        well islands with 16 um fingers: second stage D5/D6, first stage input
          pair and D3/D4; the start-up's hold capacitor; MPC2 and the second
          stage's C2, mirror and cascodes
16        MP2 around MP1; MPG, MPCG, first stage tail, the second stage's clamp
          branch
17 to 24  MR, its gate drive, the pc and nc sources; second stage M3/M4 cross
          over rows 22 and 24
========  ======================================================================

The 10 pF MIM sits over the rows at the left, 71 um square. Under it only metal 1, metal
2 and via 1 are drawn, so every via 2 and every metal-3 line lies right of it.

Wiring
------

Each row has one metal-2 track a net for its diffusion strips and one for its gates.
A strip track runs over the diffusion where every strip of its net is tall enough to
take a via, otherwise under the devices, and the strips drop to it in metal 1. Gate
tracks run above the gate contacts. Strips on a row's rail (vss, or vdd for pMOS) drop
straight to the tap strip's metal 1, and one strip of each group also meets the track
where the rail needs one. A gate on one of its own strips, such as a diode or a dummy, is
tied to that strip above its end and needs no track.

Nets that reach more than one row, and every port, get a vertical metal-3 spine. The
rows carry no metal 3, so the spines run over them, right of the MIM, and the core is no
wider than its rows. Spines that never overlap in height share a column. vss takes the
first column, next to the MIM's bottom plate, and vdd the second, so a row's rail meets
its spine wherever the spine crosses the rail. Ports are labelled on their spines.

Row 15 has 16 um fingers, whose tops would lie beyond the 15 um latch-up distance from
the tap below them. An n-tap without metal runs above their gate contacts.

The trim is drawn from lists at the top of the script: the unit (kind, finger width,
length, fingers), the array's members with their unit count, gate, drain and source, and
the segment switches with their terminals. Each array row ends in the nMOS switches of
its bits and starts with a well holding the pMOS pull-ups of the same bits. Dummies fill
every such well to five cells, so the wells line up and merge from row to row.

Model bins and fingers
----------------------

The kit's transistor models come in bins of width and length, and Magic extracts each
finger as a device of its own width. How ngspice bins a device with nf was read from one
small deck: nfet_01v8 at L = 8 um, VGS = 0.45 V and VDS = 0.9 V at tt, with the model
files that signoff includes.

==================  ==============  =============
Device              Bin of W        Drain current
==================  ==============  =============
W = 8 um, nf = 1    7 to 1010 um    36.613 nA
W = 8 um, nf = 2    3 to 5 um       33.080 nA
two of W = 4 um     3 to 5 um       33.080 nA
==================  ==============  =============

With signoff's settings (``ngbehavior=hsa``, which its runs print as 'Compatibility
modes selected: hs a') ngspice bins a device by W/nf, the width of one finger, and nf = 2
simulates as two devices of half the width. In ngspice's default mode the bin follows
the total W instead, and the same nf = 2 device read 35.673 nA in the 7 um bin. The
bins include their lower edge, so L = 8 um and L = 16 um share one bin.

So every schematic device carries the finger count of its drawing, with ad, as, pd and
ps as the kit's xschem symbols compute them for that nf, and the extraction simulates as
the schematic does. These devices changed:

==========================  =============================================
Device                      Schematic
==========================  =============================================
D1, D2 (stage 1)            nf = 10, fingers of 14 um
D5, D6 units (stage 1)      nf = 2, fingers of 5 um
M3, M4 (stage 1 and 2)      two 1/16 halves in parallel for each 1/8 unit
D3, D4 (stage 1)            two 5/1.1 fingers in parallel for each 5/0.55 device
D5 (stage 2)                nf = 5, fingers of 16 um
D6 (stage 2)                nf = 4, fingers of 16 um
==========================  =============================================

The finger width is chosen with the headroom rows in mind. The second stage's VDS(D3)
rises as D5's fingers narrow, and the tail loses what D3 gains: with fingers of 8 um the
tail kept 23.0 mV over 4VT at slow against 25 mV (headroom bench, schematic), with
16 um it keeps 25.2 mV.

Matching
--------

Dummies stand at the ends of each matched group, with every terminal on the group's rail
or well, so that netgen drops them as shorted devices.

==================  ===========================================================
Pair                Drawing
==================  ===========================================================
MP1, MP2            MP2 in two halves on either side of MP1, each in its own well
MN1, MN2            single 8 um fingers side by side, not common-centroid
D1, D2 (stage 1)    D1 in two halves of five fingers around D2's ten
D3, D4 (stage 1)    one strip A B B A of 5/1.1 fingers between dummies
D5, D6 (stage 1)    one strip of 16 fingers of 5 um, D6's two in the middle
M1, M2 (stage 1)    a cross over three rows, M2 in the middle of four M1 units,
                    dummies at both ends of the middle row
M3, M4 (stage 1)    two halves each, crossed over two rows
D1, D2, trim        one 5 x 15 array; unit pairs through the centre, each member
                    spread from the middle to the edge, seg0 in the middle
D3, D4 (stage 2)    one row A B A A B A A B A of single units between dummies
D5, D6 (stage 2)    D6 in two halves of two fingers around D5's five, each in its
                    own well
M1, M2 (stage 2)    one row of 15 units between dummies, M1's three in the middle
                    and at two places mirrored about it
M3, M4 (stage 2)    two halves each, crossed over two rows
F3, F4              a 3 x 3 square over three rows, each follower once in every
                    row and column; K3, K4 and a dummy take the other places
==================  ===========================================================

In the square and in the two-row crosses each device has one place in every row, so
their centres coincide whatever the row pitches are. The mirror cross of the first stage
has M1 twice in its middle row and once in each outer row, and there the two row pitches
differ by 0.27 um, which leaves M1's centre 0.07 um above M2's.

The first stage's D3 and D4 are each two 5/1.1 fingers in parallel, the W/L of the
single 5/0.55 finger they replace, drawn A B B A on shared diffusion (tail between the
pairs, s2 in the middle). Fingers of 2.5 um had fallen in another bin and left VSD(D4)
12.5 mV over 4VT at fast. The longer fingers raise VSD(D4) from 159 to 200 mV at fast and
from 189 to 215 mV at slow, keep the headroom rows at 25.2 mV at slow (set by the second
stage's tail) and raise them from 26.9 to 27.1 mV at fast (``signoff sim
signoff/varve.toml headroom --corner C`` on the schematic of b3455f1, VSD(D4) printed from
the same deck). They moved the best code at tt from 14 to 12 (trim bench, extracted core,
CI run of b3455f1).

Two pairs are not common-centroid, because every split that would make them so broke
one of the project's rows. The last split of MN1 and MN2 and the last two of K3 and K4
are ``signoff sim`` runs of the bias and headroom benches on patched copies of the
schematic of b3455f1, and the others were run before the core was drawn:

- MN1 and MN2 of the bias loop are one 8 um finger each, their centres 9.2 um apart.
  Fingers of 4 um fall in another bin, which moved VCTAT's slope so far that the best
  trim code went from 14 to 19 and the upturn at it to 1.08 mV at tt and 1.18 mV at
  slow, against 1 mV (trim bench, schematic). Halves of 8/16 in parallel keep the bin
  and the trim, but left the second stage's tail 24.0 mV over 4VT at slow (headroom
  bench, schematic). Two strings of two 8/8 devices in series, in parallel, keep the
  bin of every device, but the copies of MN2 in the loop stay single devices, and the
  loop current fell from 1.94 to 1.57 nA at tt with VCTAT's slope at -1403 uV/C,
  outside -1400 to -1000 (bias bench, schematic).
- K3 and K4 are one 0.5/8 device each. Two 0.5/16 halves in parallel keep the bin but
  carry 17 % more at ss, and took the second stage's tail at slow to 22.7 mV (headroom
  bench, schematic). Two strings of two 0.5/8 in series, in parallel, took it to
  22.9 mV. Two 0.5/4 halves in series met the headroom rows (29.4 mV at slow, 26.0 mV
  at fast, schematic) but are not drawn: their four halves do not fit the 3 x 3 square
  that K3 and K4 share with the followers, where both followers are common-centroid.

Results
-------

From ``signoff run signoff/core.toml`` in the CI run of commit 91b99ce:

=====================  =============================================
Check                  Result
=====================  =============================================
DRC                    no violation, Magic's full rules and KLayout
LVS                    253 devices and 12 ports match
Area                   19532 um2, 123.0 x 158.4 um
Wiring capacitance     4295 fF, extracted as capacitance only
Planted fault          caught by LVS
=====================  =============================================

The core's own row simulates the extracted core alone at mid code (code 32, trim gates
through 1 kOhm) for 10 ms after a 10 us supply ramp, with gmin = 1e-15. The schematic
figures are from ``signoff sim signoff/core.toml core --schematic -j 3`` on commit
91b99ce, the extracted ones from the same command without ``--schematic``.

=======  ==============  ==============  ===============  ===============  ========
Corner   VREF extracted  VREF schematic  VCTAT extracted  VCTAT schematic  Supply
=======  ==============  ==============  ===============  ===============  ========
tt       0.75448 V       0.75448 V       0.33551 V        0.33551 V        32.3 nA
slow     0.75985 V       0.75983 V       0.37691 V        0.37691 V        23.7 nA
fast     0.74909 V       0.74920 V       0.27015 V        0.27017 V        39.0 nA
=======  ==============  ==============  ===============  ===============  ========

The supply current is the extraction's. The row holds VREF between 0.6 and 0.9 V at
every corner. Of the 4295 fF of wiring, 445 fF sit between vref and vss, and vref sees
2.7 fF from vdd.

The project's rows that the finger counts moved were run again, before the first
stage's D3 and D4 were split, on the schematic with
``signoff sim signoff/varve.toml bias headroom loops psrr psrr_code0 line --corner X -j
2`` and ``signoff sim signoff/varve.toml trim --corner X --samples 0 -j 2``, one corner
at a time. Every row was met, and the tightest read:

===========================  ========  ========  ========  ==========
Row                          tt        slow      fast      Limit
===========================  ========  ========  ========  ==========
stage_headroom               49.98 mV  25.21 mV  26.90 mV  >= 25 mV
stage2_d3_vds                159.1 mV  172.1 mV  145.2 mV  >= 143 mV
trim_upturn                  0.75 mV   0.85 mV   0.69 mV   within 1 mV
tc at the best code (ppm/C)  14.3      15.3      14.3      <= 150
best code                    14        10        18        1 to 62
===========================  ========  ========  ========  ==========

Over four mismatch samples a corner (``signoff sim signoff/varve.toml trim --corner
tt,slow,fast --samples 4 -j 2``, schematic) the coefficient read 11.6 to 17.6 ppm/C and
the best code 9 to 23, with no reversal. The upturn, whose row holds at the nominal
corners only, reached 1.15, 1.23 and 1.13 mV in the worst sample at tt, slow and fast.

LVS reads ``spice/varve_core.spice`` and its children. The estimated wire capacitors
that the core's schematic carried before it was drawn are gone, and every bench of
``signoff/varve.toml`` that instantiates the core now simulates this extraction.
