==============================================
ring: drawn layout of the oscillator
==============================================

1. Floorplan
============

The ring is drawn by the Magic script ``layout/ring.tcl`` (``make layout``,
which writes ``build/layout/ring.gds``). It measures 137.2 um by 93.4 um
(12811 um\ :sup:`2`). Four copies of one stage cell, 33 um wide and 62 um
tall, stand side by side, and the band cell (inverters, finger switches and
the vbnr replica) sits below stage 1. Figure 1 shows the whole cell.

.. figure:: ../img/ring_layout.png

   Figure 1. The drawn ring from ``build/layout/ring.gds``, plotted by
   ``layout/plot.py`` through ``make layout-plot``. Stage 1 is on the left,
   the band cell below it.

Every row of transistors lies in its own tap ring. The rows of a stage are
listed in the following table, from the bottom up.

======  ======  ==============================================  =====
Row     Type    Devices                                         Units
======  ======  ==============================================  =====
tail    nfet    MT, MT0, MT1, MT2 (L = 0.5 um)                  7
pair    nfet    MP, MN (L = 0.5 um), four units each            8
gates   nfet    MTND of both sides                              8
switch  pfet    MTPD, MUD, and MLD2, MLC2 of both sides         22
loads   pfet    MLD, MLC (four units each side), MLD0/1, MLC0/1 24
======  ======  ==============================================  =====

Each unit is a kit device cell from Magic's sky130 generator. Devices at
L = 0.15 um are drawn as single-finger units, because the generator staggers
the gate contacts of a multi-finger device at that length, which leaves no
room for the source and drain straps. Units at L = 0.5 um have one, two or
four fingers with their gate contacts on top. Diode-connected units tie their
gate to their drain inside the row.

2. Wiring
=========

Sources and drains drop on first metal, through the tap ring, to
second-metal tracks in the channel below their row, and gates rise to
tracks in the channel above it. A net found in more than one channel is
joined by a third-metal column. The column of each net has the same x in
every stage and in the band cell, so the band cell's columns run straight
up into stage 1, and the bias, band and supply tracks run the full width of
a stage and join at the cell sides.

The inputs of a stage enter at its left side on two lanes of the pair's gate
channel, and its outputs leave on the same lanes at the right side, so
abutted stages connect with no wire of their own. Two further tracks of the
same channel (fbp, fbn) carry the outputs of stage 4 back along the ring.
Two columns at the right end take outp and outn down to them, and two at the
left end cross them into stage 1. Both sides climb the same height and run
the same length of second metal. Stage outputs use first metal only in
the straps of their own devices, and no strap wider than 0.38 um touches
them.

3. Matching
===========

The input pair is drawn as ABBA BAAB with two-finger units (drain in the
middle), so both devices share one centroid and each half of the row is the
mirror of the other. The loads of a side (diode and vbp device, four units
of 1.5 um each) follow DP CP CN DN DN CN CP DP and its mirror, so all four
devices share one centroid. Every other row is drawn for the p side and
mirrored for the n side, strips included, with the band fingers of each
side towards its own end of the row.

Tracks of the two sides are kept one pitch apart, since their coupling
counts twice. In the finger rows op and on share one track, op left of the
centre and on right of it. In the pair and load rows, where both sides
spread over the whole row, op lies nearest the pair row and on nearest the
load row, so the straps of both sides are equally long.

4. Guard rings and dummies
==========================

Every n-channel row is ringed by p-tap and every p-channel row by n-tap,
each tied to vss or vdd at both ends of its lower side. The n-wells of a
row run to the stage's sides, so the wells of abutted stages merge. Each
row ends in a dummy device at either side with gate, source and drain on
the row's rail, which the LVS drops. The port vbn, unused by the ring, is
a labelled piece of second metal on its own.

5. Results
==========

The sign-off checks drc, lvs and pex pass (``signoff run signoff/ring.toml
--only drc,lvs,pex``). The capacitance of each stage output in the
extracted netlist (``signoff extract signoff/ring.toml ring``, parasitics
"c", the sum of every capacitor on the net) is given in the following
table.

=======  ===========  ===========  =============  ==============
Stage    p output     n output     p to n         p, n to vdd
=======  ===========  ===========  =============  ==============
1        59.4 fF      59.5 fF      7.5 fF         20.1, 17.8 fF
2        59.0 fF      58.4 fF      7.5 fF         20.1, 17.8 fF
3        59.0 fF      58.4 fF      7.5 fF         20.1, 17.8 fF
4        72.7 fF      73.2 fF      9.3 fF         20.3, 17.9 fF
=======  ===========  ===========  =============  ==============

Part of each figure belongs to the device cells themselves. A 3 um pfet
cell extracted alone shows 0.5 fF between its source and drain strips,
which puts about 6 fF of each output's coupling to vdd in the load units.
Stage 4 carries the 135 um of feedback tracks.

The ringosc testbench and its script, taken from commit 96a2f10 of the main
line and run through ``signoff sim`` at each corner from a scratch
configuration with this layout, gave the ends of bands 0 and 7 in the
following table. The schematic column is the same bench on the ring's
schematic, which has no wire loads.

=======  ===================  ===================  ===================
Corner   Figure               Extracted ring       Schematic ring
=======  ===================  ===================  ===================
ss       f_high (band 7)      892 MHz              1164 MHz
ss       f_low (band 0)       227 MHz              309 MHz
tt       f_high (band 7)      1052 MHz             1361 MHz
tt       f_low (band 0)       290 MHz              273 MHz
ff       f_high (band 7)      1342 MHz             1697 MHz
ff       f_low (band 0)       245 MHz              231 MHz
=======  ===================  ===================  ===================

The extracted ring reaches 0.77 to 0.79 of the schematic's top frequency.
At tt and ff the extracted ring stops oscillating at the top of the VCTRL
window in band 0 where the schematic still runs, so its lowest running point
lies higher. Every band moves down by about the same share, so band 0 reaches only
423 MHz at ss, at VCTRL 0.45 V. A scratch copy of the tuning testbench on
the first revision of the layout (band 7, ss, VCTRL 0.45 V) ran at
1202 MHz, at 1505 MHz with every capacitor of the extracted netlist removed,
and at 1502 MHz as a schematic, so the loss comes from the capacitance
above, not from the devices split into units. These runs are no sign-off
figure.

The planted fault ``tests/faults/ring_layout_finger_drain.patch`` straps the
drains of the band 1 diode fingers to vdd. ``signoff run signoff/ring.toml
--only faults`` reported it caught by lvs.

6. Failures on the way
======================

The first layout passed LVS and failed DRC in two rules. The n-wells of
abutted stages stood 0.9 um apart (nwell.2a), fixed by running each well
to the stage's sides. Columns of a single via were under the third-metal
minimum area (met3.6), fixed by lengthening any column shorter than
0.3 um.

The first extraction gave each stage output 63 to 68 fF, of which 12.4 fF
ran to the other side of the stage (29.4 fF between outp and outn, whose
feedback tracks lay next to each other). A spare track between the two
sides, feedback tracks placed outside the lanes, and diode loads tied to
their drains inside the row brought this to 6.4 fF (8.3 fF at stage 4).
The n outputs then carried 6 fF more than the p outputs, because the on
track lay one pitch further from every row, so every on strap was longer.
Mirroring the n side and sharing or alternating the tracks balanced them
at 59 fF.

Magic's ``cellname list self`` does not name the edit cell after the
device generator has run, and placing devices through it nested a cell
in itself. The script now keeps the name of the cell it draws.

7. Netlist for the benches
==========================

Magic writes every finger and every end dummy as a transistor, 400 in all
(356 fingers and 44 dummies) against 186 in the schematic, and every bench
that holds the ring ran about twice as long on it. ``make extract`` takes
the netlist that ``signoff extract signoff/ring.toml ring`` writes and passes
it through ``sbpll/fingers.py``, which drops the dummies and writes the k
fingers of one size between the same nets as one device with ``m`` and
``mult`` equal to k. The kit's model reads ``mult`` for the mismatch sigma,
so the merged device varies as k independent fingers would, and each net
keeps the sum of its fingers' junction areas and perimeters. The wire
capacitors are copied unchanged. signoff/sbpll.toml hands this file to
every bench through the ring's ``extracted`` key, and signoff matches it to
the schematic, as signoff requires of a netlist given that way.

The following table compares the two netlists on single runs at tt, each
taken from a folder of a whole sign-off run (commit 168b7b5) and re-run outside
signoff with only the ring's subcircuit replaced. The last column is the largest
difference of any saved waveform between the two runs.

===============================  =========  =========  =================
Run                              Unmerged   Merged     Largest change
===============================  =========  =========  =================
kick bench, ring run (40 ns)     31.7 s     14.9 s     2.4 nV
loop bench, check_early (470 ns) 882 s      725 s      13 uV (clk)
===============================  =========  =========  =================

The ring alone (the kick bench's run) runs 2.1 times faster, and the whole
loop 1.2 times, because the rest of the loop's devices are unchanged. The
tuning bench at tt through ``signoff sim`` gave the same band ends on the
merged netlist (290.04 and 1051.9 MHz, overlap 87.49%).

8. Open
=======

Stage 4 carries about 14 fF more on each output than the others, from the
feedback tracks along the whole ring. Folding the ring into two rows of two
stages would shorten them, at the cost of joining every bias track between
the rows.
