==============================================
ring: drawn layout of the oscillator
==============================================

1. Floorplan
============

The ring is drawn by the Magic script ``layout/ring.tcl`` (``make layout``,
which writes ``build/layout/ring.gds``). It measures 137.2 um by 95.9 um
(13154 um\ :sup:`2`). Four copies of one stage cell, 33 um wide and 61.2 um
tall, stand side by side, and the band cell (inverters, finger switches and
the regulated tail copy) sits below stage 1. Figure 1 shows the whole cell.

.. figure:: ../img/ring_layout.png

   Figure 1. The drawn ring from ``build/layout/ring.gds``, plotted by
   ``layout/plot.py`` through ``make layout-plot``. Stage 1 is on the left,
   the band cell below it.

Every row of transistors lies in its own tap ring. The rows of a stage are
listed in the following table, from the bottom up.

======  ======  ===================================================  =====
Row     Type    Devices                                              Units
======  ======  ===================================================  =====
tail    nfet    MT, MT0, MT1, MT2 (L = 0.5 um)                       7
pair    nfet    MP, MN and their fingers MP0 to MN2 (L = 0.3 um)     16
gates   nfet    MTND of both sides                                   6
switch  pfet    MTPD, MUD, MLD1, MLC1, MLD2, MLC2 of both sides      24
loads   pfet    MLD, MLC (four units each side), MLD0, MLC0 (two)    24
======  ======  ===================================================  =====

Each unit is a kit device cell from Magic's sky130 generator. Devices at
L = 0.15 um are drawn as single-finger units, because the generator staggers
the gate contacts of a multi-finger device at that length, which leaves no
room for the source and drain straps. Units at L = 0.5 um have one, two or
four fingers with their gate contacts on top. Diode-connected units tie their
gate to their drain inside the row. MLD0 and MLC0 (1.8 um, two fingers on
one drain in the schematic) are drawn as two single-finger units of 0.9 um
with a drain strip each, since they are at L = 0.15 um.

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

The input pair is drawn from two-finger units (drain in the middle) for
the base and the band 2 finger and from single-finger units for the band 1
finger (two of 2.7 um) and the band 0 finger, whose one 2.7 um finger is
split into two of 1.35 um. The
left half of the row reads, from its end inward, base MP, MN, finger 2 MN,
MP, finger 1 MP, MN and finger 0 MN, MP, and the right half is its mirror.
Each device of a tail node thus has one unit on either side of the centre
at the same distance, so the two devices of every tail node share one
centroid. The on units lie at the same mean distance from the centre as
the op units, but the n side of this row is not the mirror of the p side,
which no arrangement of two units a device in one row allows with a common
centroid. The loads of a side (diode and vbp device, four units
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

``signoff run signoff/ring.toml`` passes drc, lvs, pex, its ringosc rows
and its fault on commit 43a4aa9 (214 devices in the schematic), and gave
the same figures on commit b9644e3, whose script differs in comments only. The
capacitance of each stage output in the extracted netlist (``signoff
extract signoff/ring.toml ring``, parasitics "c", the sum of every
capacitor on the net) is given in the following table, with the drawing
before the resized stage (commit b1b65f0) in brackets.

=======  ==================  ==================  ============  ==============
Stage    p output            n output            p to n        p, n to vdd
=======  ==================  ==================  ============  ==============
1        59.4 fF (59.4)      61.2 fF (59.5)      9.6 fF (7.5)  20.0, 17.8 fF
2        58.7 fF (59.0)      59.9 fF (58.4)      9.6 fF (7.5)  20.0, 17.7 fF
3        58.7 fF (59.0)      59.9 fF (58.4)      9.6 fF (7.5)  20.0, 17.7 fF
4        72.5 fF (72.7)      72.7 fF (73.2)      11.5 fF       20.1, 17.9 fF
=======  ==================  ==================  ============  ==============

Part of each figure belongs to the device cells themselves. A 3 um pfet
cell extracted alone shows 0.5 fF between its source and drain strips,
which puts about 6 fF of each output's coupling to vdd in the load units.
Stage 4 carries the 135 um of feedback tracks. The n outputs of stages 1
to 3 carry 1.2 to 1.8 fF more than the p outputs, mostly to the tail nodes,
whose eight source strips in the pair row lie nearer the on track.

The ringosc rows of that run, on the extracted ring with the schematic
biasgen and vbuf, are given in the following table.

=======  ======================  ===========  ===========
Corner   Figure                  Extracted    Limit
=======  ======================  ===========  ===========
ss       band 7 top              1424.3 MHz   770 MHz min
ff       band 0 bottom           288.0 MHz    360 MHz max
tt       band 7 top              1655.1 MHz   700 MHz min
ff       band 7 top              2093.5 MHz   700 MHz min
=======  ======================  ===========  ===========

The tuning bench at ss (``signoff sim signoff/sbpll.toml tuning --corner
ss``) on the extracted ring of commit 43a4aa9 and on the schematic with the
wire loads of the same drawing (commit 3654005, ``--schematic``) gave the
band tops in the following table.

=====  ===========  ===========  ==========
Band   Extracted    Schematic    Schematic
                                 above
=====  ===========  ===========  ==========
0      522.5 MHz    530.0 MHz    +1.4%
1      667.3 MHz    682.4 MHz    +2.3%
2      801.0 MHz    822.8 MHz    +2.7%
3      937.4 MHz    965.3 MHz    +3.0%
4      1054.4 MHz   1089.5 MHz   +3.3%
5      1183.3 MHz   1224.5 MHz   +3.5%
6      1304.4 MHz   1350.4 MHz   +3.5%
7      1424.2 MHz   1475.0 MHz   +3.6%
=====  ===========  ===========  ==========

The schematic lies 1.4 to 3.6% above the extracted ring at every band's
top. The band bottoms differ more. Band 4's bottom reads 227.3 MHz on the
schematic against 376.4 MHz extracted, and the others lie up to 8.3%
above.

The planted fault ``tests/faults/ring_layout_finger_drain.patch`` straps the
drains of the band 1 diode fingers to vdd. The sign-off run reported it
caught by lvs.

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

The redraw for the resized stage could not keep the band 0 load fingers in
the load row as four units of 0.9 um a side, which made that row 36.2 um
wide in a 33 um stage, so the band 1 load fingers moved to the switch row.
Its first drawing (commit e725871) passed the same sign-off run and gave
the outputs of stages 1 to 3 58.7 to 59.4 fF (p) and 60.1 to 61.5 fF (n),
and outp and outn 72.5 and 75.0 fF. outn carried 19.1 fF to vss against
12.3 fF on outp, because the feedback track fbn lay next to the vss track
of the row above. A free track above fbn, and one between the outputs and
the tail tracks of the pair row, gave the figures of section 5. The ringosc
rows moved by less than 0.3% (band 7 top at ss 1422.0 MHz, band 0 bottom
at ff 287.7 MHz on commit e725871).

7. Netlist for the benches
==========================

Magic writes every finger and every end dummy as a transistor, 436 in all
(392 fingers and 44 dummies) against 214 in the schematic, and every bench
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

The sizes of the stage's input pair and tail and of the band cell's tail
copy are set in three tables at the top of ``layout/ring.tcl``, described in
the following table. Every other device is written in its row.

===============  ===================================================  ===================================
Table            Entry                                                Present values
===============  ===================================================  ===================================
``pair_half``    tail node, side, width, fingers, length of each      MP, MN, MP0 to MN2 as in section 3
                 unit of the left half, end inward
``tail_units``   gate, drain, unit width, fingers, length, units      MT2 on t_2, MT1 on t_1, MT on t,
                                                                      MT0 on t_0
``replica``      type, source, gate, drain, unit size, units          MRP 4 x 2.4/0.15, MRA, MRB
                                                                      0.84/0.15, MRN 4 x 4.8/0.5, MRD,
                                                                      MRM 1/0.5
===============  ===================================================  ===================================

The right half of the pair row is the mirror of ``pair_half``, strips
included, and side a is the device whose drain is on. The tail row splits
the units of each device evenly between the two halves, and an odd unit
goes to the centre. Every tail node gets its own track in the tail and pair
channels.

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

Before the redraw, two scratch copies of the schematic and of the script of
commit 9002e10 checked the tables, which then held one pair unit size.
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
commit 43a4aa9 (the sum of every capacitor on the net, parasitics "c", which
includes the metal of the device cells), is given in the following table
for stage 1 and the band cell. The other stages lie within 1 fF of stage 1,
and the stage outputs are given in section 5. ``make wireloads`` carries
these figures into the schematic.

==================  ================  ===============================================
Net                 Total             Largest parts
==================  ================  ===============================================
t                   16.7 to 17.2 fF   vss 5.8 fF, t_2 3.1 fF, on 3.0 fF
t_0                 13.0 fF           vss 5.1 fF, t_1 3.3 fF, op 1.8 fF
t_1                 18.8 to 18.9 fF   vss 5.8 fF, t_2 4.6 fF, t_0 3.3 fF
t_2                 21.3 to 22.3 fF   vss 6.0 fF, t_1 4.6 fF, t 3.1 fF
gp0, gn0            11.0 to 11.3 fF   op 3.7 fF, gp1 2.0 fF
gp1, gn1            9.0 to 9.2 fF     gp2 2.7 fF, gp0 2.0 fF, op 1.6 fF
gp2, gn2            11.2 to 11.4 fF   gp1 2.7 fF, op 2.3 fF, vdd 2.2 fF
vbp                 80.3 fF           vbp0 24.5 fF, vdd 10.9 fF, bandb2 9.0 fF
vbnr                68.2 fF           vss 22.2 fF, vbn0 19.7 fF, vdd 6.4 fF
rc, ra              21.6, 8.9 fF      vss 6.3, 3.9 fF
vbn0, vbn1, vbn2    49.1 to 58.5 fF   neighbouring track 19.2 to 20.6 fF
vbp0, vbp1, vbp2    58.4 to 65.5 fF   vbp0 to vbp 24.5 fF, vbp1 to vbp2 24.4 fF
band0, 1, 2         92.7 to 108.6 fF  neighbouring track 42.6 to 43.1 fF
bandb0, 1, 2        67.9 to 81.7 fF   neighbouring track 30.1 to 32.6 fF
==================  ================  ===============================================

The tail node t, which carried 39 fF before the pair was fingered on its own
tails, now carries 17 fF, and each tail finger node carries 13 to 22 fF.

10. Open
========

Stage 4 carries about 13 fF more on each output than the others, from the
feedback tracks along the whole ring. Folding the ring into two rows of two
stages would shorten them, at the cost of joining every bias track between
the rows. The stage outputs carry as much wiring as before the resizing,
because their tracks still cross the 33 um stage in the pair and load
channels.

MLD0 and MLC0 are drawn as two units with a drain strip each, not as two
fingers on one drain as in the schematic, since the device generator cannot
draw two fingers at L = 0.15 um without breaking met1.2 (section 8).

The band cell's rows leave room, computed from the unit pitch, for about
six more single-finger units at L = 0.15 um in the p row. A wider copy pfet
is best drawn as wider units, which make its row taller rather than longer.
