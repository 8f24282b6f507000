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

======  ======  ================================================  =====
Row     Type    Devices                                           Units
======  ======  ================================================  =====
tail    nfet    MT, MT0, MT1, MT2 (L = 0.5 um)                    7
pair    nfet    MP, MN (L = 0.5 um), four units each              8
gates   nfet    MTND of both sides                                8
switch  pfet    MTPD, MUD, and MLD2, MLC2 of both sides           22
loads   pfet    MLD, MLC (four units each side), MLD0/1, MLC0/1   24
======  ======  ================================================  =====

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

=================================  =========  =========  =================
Run                                Unmerged   Merged     Largest change
=================================  =========  =========  =================
kick bench, ring run (40 ns)       31.7 s     14.9 s     2.4 nV
loop bench, check_early (470 ns)   882 s      725 s      13 uV (clk)
=================================  =========  =========  =================

The ring alone (the kick bench's run) runs 2.1 times faster, and the whole
loop 1.2 times, because the rest of the loop's devices are unchanged. The
tuning bench at tt through ``signoff sim`` gave the same band ends on the
merged netlist (290.04 and 1051.9 MHz, overlap 87.49%).

8. Size tables
==============

The sizes of the stage's input pair and tail and of the band cell's bias
copy are set in four tables at the top of ``layout/ring.tcl``, described in
the following table. Every other device is written in its row. With the
present values the script draws the same cells as before the tables were
introduced, and ``signoff run signoff/ring.toml`` gave the same figures on
both (ring_band_high 1057.96, 898.19 and 1348.6 MHz at tt, ss and ff,
extracted, commits b1b65f0 and 9002e10).

==============  ===================================================  ==========================
Table           Entry                                                Present values
==============  ===================================================  ==========================
``pair_unit``   width, fingers and length of one pair unit           w 5, nf 2, l 0.5
``pair_units``  tail node and units per device, ends inward          t 4
``tail_units``  gate, drain, unit width, fingers, length, units      MT2, MT1, MT, MT0 on t
``replica``     type, source, gate, drain, unit size, units          MRP 4 x 2.4/0.15, MRN 4.8/0.5
==============  ===================================================  ==========================

The units of each tail node's pair are drawn as ABBA and BAAB quads, half
of them in each half of the row. The right half is the mirror of the left
with the two sides swapped, so every tail node's devices share one centroid
and the n output sees the mirror of the p output's wiring. A quad left over
is placed at the centre. An odd count puts one unit of each device at the
centre, whose centroids then lie one unit apart. The tail row splits the
units of each device evenly between the two halves, and an odd unit goes to
the centre. A tail drain other than t gets its own track in the tail and
pair channels.

Each entry of ``replica`` is drawn as its number of units at the end of the
band cell's row of its type, in the listed order. A net that is new to a
cell gets a track in each channel that needs it, and a net found in two
channels gets a third-metal column at the next spare place (13 places, at
x from 9.6 to 12.0 um and from 20.1 to 26.5 um). The script stops on a row
that leaves less than 0.3 um to either side of the cell, and on a unit of
more than one finger below L = 0.3 um.

A row of the 33 um stage holds at most the numbers of pair units in the
following table, computed from the unit pitch with the end dummies and the
tap ring included.

=========================  ============  =================
Pair unit                  Unit pitch    Units per device
=========================  ============  =================
one finger, L = 0.15 um    1.13 um       12
one finger, L = 0.3 um     1.28 um       10
two fingers, L = 0.3 um    1.87 um       7
two fingers, L = 0.5 um    2.27 um       5
=========================  ============  =================

Two scratch copies of the schematic and the script checked the tables.
The first replaced the bias copy by a regulated one. MRP (9.6/0.15, gate
vbp) and MRN (19.2/0.5, gate vbnr) drain into a new net vcopy, MRA1 and MRA2
(2/0.15, sources at vdd) compare vbp and vcopy, and a mirror of two 2/1
nfets on net ma drives vbnr. Its ``replica`` table reads as follows.

.. code-block:: tcl

   set replica {
                {pfet  vdd     vbp   vcopy  2.4  1   0.15  4}
                {pfet  vdd     vbp   ma     2    1   0.15  1}
                {pfet  vdd     vcopy vbnr   2    1   0.15  1}
                {nfet  vss     vbnr  vcopy  4.8  4   0.5   1}
                {nfet  vss     ma    ma     2    1   1     1}
                {nfet  vss     ma    vbnr   2    1   1     1}
   }

The second gave each band finger of the pair its own tail node. The pair is
drawn at L = 0.15 um with a base of 10 um on t and fingers of 2.5, 5 and 10
um on t0, t1 and t2, fed by MT0, MT1 and MT2. The band 0 finger has one unit
a side, so its two devices lie one unit apart at the centre of the row. Its
tables read as follows.

.. code-block:: tcl

   set pair_unit  {w 2.5  nf 1  l 0.15}
   set pair_units {t2 4  t 4  t1 2  t0 1}

   set tail_units {
                   {vbn2  t2    7.2  2   0.5  2}
                   {vbn1  t1    7.2  1   0.5  2}
                   {vbnr  t     6    2   0.5  2}
                   {vbn0  t0    7.2  1   0.5  1}
   }

The results of ``signoff run CONFIG --only drc,lvs`` on scratch
configurations of these copies are given in the following table, with the
sign-off run of ``signoff/ring.toml`` on commit 9002e10 in the first row.
The copies were taken from the script of that commit before its check on
multi-finger units was added. The last two rows have no schematic and
changed only the pair unit of the second copy, to learn what the generator
draws.

===============================  ======  ===================  =========================
Copy                             DRC     LVS                  Area
===============================  ======  ===================  =========================
present ring                     pass    pass, 186 devices    12811 um\ :sup:`2`
regulated bias copy              pass    pass, 190 devices    13252 um\ :sup:`2`
pair fingers on own tails        pass    pass, 210 devices    12846 um\ :sup:`2`
both copies together             pass    pass, 214 devices    13288 um\ :sup:`2`
two-finger units at L = 0.3 um   pass    not run
two-finger units at L = 0.15 um  fail    not run
===============================  ======  ===================  =========================

The last copy broke met1.2 in 840 places (Magic), where the staggered gate
contacts meet the strips. This is the finding of section 1, and the script
now refuses such a unit.

9. Capacitance of every net
===========================

The capacitance of the nets inside the ring, from the extracted netlist of
commit 9002e10 (the sum of every capacitor on the net, parasitics "c", which
includes the metal of the device cells), is given in the following table.
Stages 2 and 3 equal stage 1 within 0.6 fF, and the stage outputs are
given in section 5.

==================  ================  ===============================================
Net                 Total             Largest parts
==================  ================  ===============================================
t                   38.9 to 39.3 fF   vss 20.4 fF, on 6.4 fF, op 5.3 fF
gp0, gn0            11.7 to 12.0 fF   gp1 4.0 fF, op 3.6 fF
gp1, gn1            13.4 to 13.5 fF   gp0 4.0 fF, op 2.3 fF, gp2 2.3 fF
gp2, gn2            13.2 to 13.4 fF   op 4.6 fF, vdd 2.4 fF
vbp                 82.8 fF           vbp0 23.8 fF, vdd 13.3 fF, bandb2 8.5 fF
vbnr                67.2 fF           vss 23.0 fF, vbn0 19.3 fF, vdd 9.7 fF
vbn0, vbn1, vbn2    48.2 to 56.8 fF   neighbouring track 19.1 to 20.5 fF, vss 21.1 fF
vbp0, vbp1, vbp2    54.2 to 66.2 fF   vbp0 to vbp1 25.8 fF, vbp2 to band0 14.6 fF
band0, 1, 2         90.7 to 105.7 fF  neighbouring track 41.5 to 43.0 fF
bandb0, 1, 2        69.9 to 76.8 fF   neighbouring track 29.4 to 31.0 fF
==================  ================  ===============================================

The copy with the pair fingers on their own tails raised the p outputs of
stages 1 to 3 from 59.0 to 59.4 fF to 64.5 to 65.3 fF and the n outputs from
58.4 to 59.5 fF to 66.7 to 67.9 fF, and those of stage 4 to 78.6 and 81.1
fF. The single-finger units bring 11 drain strips a side into the pair
channel against 4 today, and every on strip crosses the op track and the
spacer, so the n output carries 2.5 fF more than the p. Swapping the two
tracks moves the excess to the p output. The coupling between the sides rose
from 7.5 to 9.4 fF. The tail node t fell to 21.5 fF, and t0, t1 and t2 carry
11.5, 17.6 and 25.3 fF.

The gate area of the pair falls from 20 to 4.1 um\ :sup:`2` a side, which at
about 8 fF/um\ :sup:`2` of gate oxide removes far more load from the driving
stage than the wiring adds. In the regulated copy vbp rose by 3.2 fF to 86.0
fF, and vcopy and ma carry 25.4 and 14.4 fF.

10. Open
========

Stage 4 carries about 14 fF more on each output than the others, from the
feedback tracks along the whole ring. Folding the ring into two rows of two
stages would shorten them, at the cost of joining every bias track between
the rows.

The pair of the redraw holds at most 12 single-finger units per device in
one row at L = 0.15 um. Band fingers in the ratio 1:2:4 on common-centroid
quads need at least 2, 4 and 8 units, so with a base they need two pair
rows, a wider stage, or a band 0 finger of one unit placed off the
centroid. Single-finger pair units also leave the n output 2.5 fF above the
p output until the track order of the pair and load channels is balanced
again.

The band cell's rows leave room, computed from the unit pitch, for eight
more single-finger units at L = 0.15 um in the p row and about 10 um of
units in the n row, of which the regulated copy above takes two and 4.5 um.
A wider copy pfet is best drawn as wider units, which make its row taller
rather than longer.
