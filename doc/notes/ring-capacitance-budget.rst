=================================================
ring: capacitance for each unit of stage current
=================================================

1. Stage node
=============

Each of the four stages steers its tail current between two symmetric
loads, and each output node carries the next stage's pair gate, its own
pair drain, the load and its band fingers, the switches of the diode
fingers and the wiring. The frequency follows the stage current over the
node capacitance and the swing (VDD - VBP). The drawn ring ran at 0.77 to
0.79 of its bare schematic, band 7 reached only 534 to 539 MHz at the slow
and cold crossing (ss, 1.71 V, -40 C) against the 770 MHz of the plan, and
the next pair's 40/0.5 um gate was most of every node. This note puts the
drawn wiring into the schematic, gives the capacitance budget of a stage
node and records the resizing of the stage.

2. Wire loads in the schematic
==============================

2.1 Source
----------

The wire loads come from Magic's capacitance-only extraction of the drawn
ring at commit b1b65f0 (``make netlists layout extract``, file
``build/extracted/ring.spice``). Magic lists only wiring there as
capacitors (Cw0 to Cw702). Junctions stay with the devices as their drain
and source areas and perimeters, and gate capacitance stays in the model,
so no capacitor of the extraction is a device's own and nothing is
subtracted.

Every coupling of 1 fF or more between two nets other than the supplies is
kept as a capacitor between those nets (125 capacitors, Cw_<net>_<net>).
Everything else, the wiring to vdd and vss and the smaller couplings, goes
to vss as one capacitor on each net (50 capacitors, Cw_<net>). A first
attempt put all of a net's wiring to vss, with the coupling between the two
outputs of a stage counted twice. It read 860.9 MHz for band 7 at ss
against 898.2 MHz extracted, because a finger gate's coupling to its own
drain counts as load although both nodes move together while the finger is
on.

2.2 LVS and simulation netlists
-------------------------------

Each wire load carries ``lvs_ignore=open``. ``make netlists`` also writes
``build/netlist/ring_lvs.spice`` with xschem's ``lvs_ignore`` set, which
holds no capacitor, and the drawn ring's configuration reads it as the LVS
schematic. With the wire loads in the LVS schematic, LVS failed with "the
schematic holds ideal elements, which can't be drawn". With the LVS
netlist it passed (``signoff run signoff/ring.toml --only lvs`` at commit
a2aefab).

The sbpll configuration matches the given extracted ring against the
schematic before each bench, and that match drops the capacitors of both
netlists (no capacitor reaches netgen's schematic file). It passed with the
wire loads in ``build/netlist/ring.spice``, so the sbpll configuration
keeps that netlist, and ``signoff sim --schematic`` simulates the ring with
its wire loads.

2.3 Check against the extracted ring
------------------------------------

The following table compares the tuning bench (``signoff sim``, one
corner a run) on three netlists of the drawn stage: the extracted ring and
the bare schematic at commit b1b65f0, and the schematic with wire loads at
commit a2aefab.

=====================  ==============  ================  ===============
Netlist                Band 7 top, ss  Band 7 top,       Band 0 bottom,
                                       slow and cold     fast, hot, low
=====================  ==============  ================  ===============
Extracted              898.2 MHz       not rerun         not rerun
Schematic, wire loads  897.9 MHz       540.0 MHz         240.1 MHz
Schematic, bare        1171.9 MHz      not run           not run
=====================  ==============  ================  ===============

Point by point over the 48 runs at ss, the schematic with wire loads lies
between 2.8% below and 3.7% above the extracted ring, slowest in band 0.

3. Capacitance budget
=====================

The budget is taken at tt from an operating-point run of the ring with
biasgen and vbuf at VCTRL = 0.45 V, the top of every band, with the ring
resting at its balanced point. Each device's share of node o1p is the sum
of the model's intrinsic capacitances between its terminals on the node
(cgg, cgd, cdd and the rest), plus its overlap (cgso, cgdo, cgbo) and
junction (capbd, capbs) capacitances to terminals off the node. Every other
terminal is held still, so the Miller effect of the pair's drain overlap
and the motion of the tail node are left out. In band 7 the node includes
the gate nets of the on diode fingers, which their switches join to it.
The following table gives the budget before and after the resizing of
Section 4.

=========================  =========  =========  =========  =========
Part (fF)                  40/0.5,    40/0.5,    Resized,   Resized,
                           band 7     band 0     band 7     band 0
=========================  =========  =========  =========  =========
Next stage's pair gate     132.1      126.0      60.6       37.5
Own pair drain             19.9       20.2       14.3       14.4
Loads                      7.4        7.5        7.4        7.4
Load fingers               16.3       9.1        15.8       8.7
Finger switches            34.9       10.4       17.9       5.3
Wiring                     64.4       59.3       64.4       59.3
Total                      275.0      232.5      180.3      132.7
Stage current (uA)         2038       674        2029       635
Current over capacitance   7.41       2.90       11.25      4.79
(uA/fF)
=========================  =========  =========  =========  =========

The node capacitance changes by +-8.5% across the bands before the
resizing and by +-15% after it, against the +-30% that the loop allows
for CB. At VCTRL = 0.7 V every part is within 5% of the table.

4. Resizing
===========

The resized stage below was drawn and signed off first in a trial, and is
in the product since the trial's misses were repaired (note "ring: the
reworked and redrawn ring"). The schematic carries the wire loads of the
redrawn ring, generated by ``make wireloads``.

4.1 Attempts
------------

Every attempt keeps the tails, the loads and their band fingers (base 2.5
units, fingers 0.75, 1.5 and 3 units), so x and y are unchanged, and every
attempt after the first has the narrower switches and shared drains of
Section 4.2. The top of band 7 is set at the slow and cold crossing and the
bottom of band 0 at the fast, hot and low crossing (ff, 1.71 V, 125 C). The
following table lists the attempts, all from the tuning bench on the
schematic with wire loads (``signoff sim --schematic``, the crossings
through ``crossings/crossings.toml``). Try 0 is commit a2aefab, tries 1 to
8 are copies of it with the sizes of the table, and try 7 is commit
6b69467.

====  ===========================  ============  ==============  ====================
Try   Pair                         Band 7 top,   Band 0 bottom,  Other
                                   slow, cold    fast, hot, low
====  ===========================  ============  ==============  ====================
0     40/0.5 um, fixed             540.0 MHz     240.1 MHz       ss top 897.9 MHz
1     20/0.15 um, fixed            1181.0 MHz    498.8 MHz
2     20/0.3 um, fixed             925.8 MHz     396.0 MHz
3     30/0.3 um, fixed             842.8 MHz     349.9 MHz       ss top 1460.6 MHz,
                                                                 ff bottom 279.0 MHz
4     40/0.15 um, fixed            997.2 MHz     407.1 MHz
5     30/0.15 um, fixed            1091.3 MHz    not run
6     3.87 um a unit, 0.3 um,      823.5 MHz     319.8 MHz
      fingered
7     3.6 um a unit, 0.3 um,       843.8 MHz     327.1 MHz
      fingered (chosen)
8     3.2 um a unit, 0.3 um,       not run       336.2 MHz
      fingered
====  ===========================  ============  ==============  ====================

A shorter pair takes most of the capacitance out, and the ratio of band
7's top at the slow corner to band 0's bottom at the fast one, which no
common scaling of the node changes, rose from 2.25 (try 0) to 2.37 (try 1)
and 2.41 (try 3). Fingering the pair with the band raised it to 2.58
(try 6). The base pair alone carries band 0, and at its higher
gate-source voltage the tail node sits lower (0.241 V against 0.282 V for
the fixed 30/0.3 um pair, tt, VCTRL = 0.45 V), so band 0 draws 6% less
current (635 against 673 uA) and runs slower at the fast end, while band
7's top falls by about 2%. Try 7 spends that ratio evenly, with about 10%
of margin at each end. The pair's length is 0.3 um, twice the minimum, for
its flicker noise, which the margin pays for.

An off pair finger's gate still loads the node, because its source
floats rather than follows, and the budget of Section 3 puts 37.5 fF of
pair gate on the node in band 0 against 60.6 fF in band 7.

4.2 Chosen stage
----------------

The following table gives each device of stage 1. Stages 2 to 4 are the
same.

==================  ===============  ==========================================
Device              W/L (um), nf     Reason
==================  ===============  ==========================================
MP1, MN1            9/0.3, 4         pair base on the base tail, 3.6 um a unit
MP10, MN10          2.7/0.3, 1       pair finger of 0.75 unit on tail finger 0
MP11, MN11          5.4/0.3, 2       pair finger of 1.5 units on tail finger 1
MP12, MN12          10.8/0.3, 4      pair finger of 3 units on tail finger 2
MT1                 24/0.5, 4        tail base, unchanged
MT10, MT11, MT12    7.2, 14.4,       tail fingers, unchanged, each on its own
                    28.8/0.5         node t1_0 to t1_2
MLD1P, MLC1P        6/0.15, 2        loads, unchanged
MLD1P0, MLC1P0      1.8/0.15, 2      0.75-unit fingers, two fingers share one
                                     drain on the output
MLD1P1, MLC1P1      3.6/0.15, 2      unchanged
MLD1P2, MLC1P2      7.2/0.15, 4      unchanged
MTND1P0, MTPD1P0    0.63/0.15, 1     0.35 of the finger's width (was 0.7),
MTND1P1, MTPD1P1    1.26/0.15, 1     because a switch's junctions load the
MTND1P2, MTPD1P2    2.52/0.15, 1     output in every band
MUD1P0 to MUD1P2    0.42/0.15, 1     unchanged
==================  ===============  ==========================================

The tail copy (MRP, MRN), the band inverters and the tail and load finger
switches are unchanged.

4.3 Results
-----------

The following table gives the tuning bench on the resized schematic with
wire loads (commit 6b69467). VBP at stop is that of the first VCTRL point,
above the last running one, at which the bench sees no oscillation, and
the ring's power is the bench's figure at 700 MHz.

===============  ==========  ==========  ========  ===============  ============
Corner           Band 7      Band 0      Least     VBP at stop,     Ring at
                 top         bottom      overlap   band 0 / band 7  700 MHz
===============  ==========  ==========  ========  ===============  ============
tt               1670.3 MHz  249.1 MHz   84.3%     0.930 / 1.057 V  5.27 mW
ss               1450.6 MHz  284.4 MHz   86.5%     0.857 V / none   5.11 mW
ff               2049.3 MHz  295.6 MHz   82.6%     1.140 / 1.148 V  4.95 mW
slow, cold       843.8 MHz   267.9 MHz   see 5.1   0.554 / 0.763 V  see 5.1
fast, hot, low   1967.5 MHz  327.1 MHz   78.1%     none / none      4.89 mW
===============  ==========  ==========  ========  ===============  ============

Before the resizing the ring took 9.28 mW at 700 MHz at tt. Its gain at
700 MHz is now -2243 MHz/V at tt (band 5) and -1691 MHz/V at ss (band 4),
against -1667 and -1257 MHz/V in band 7 before, so the loop must be
checked on the new gain.

5. Open items
=============

5.1 The tuning bench below 230 MHz
----------------------------------

The tuning bench runs 16 ns and counts three rising crossings after 4 ns,
so it reads a ring below about 230 MHz as stopped. At the slow and cold
crossing band 0 runs at 267.9 MHz at VCTRL = 0.45 V and falls under that
floor at the next point, so the bench stops with "a band whose span is a
single frequency", and the band 7 top comes from its line for each point.
A 60 ns run of the same deck found band 0 there still oscillating, at
165 MHz with 2.1 V of differential swing at VCTRL = 0.552 V, and the
stage as drawn at 203.5 MHz at VCTRL = 0.45 V, where the bench had found
no band 0 at all. Whether d2s toggled in those runs was not checked. Band
0's span at that crossing can only be judged after the bench's floor is
lowered. VBP at stop in Section 4.3 carries the same floor.

5.2 Wiring of the resized stage
-------------------------------

The resized stage was first simulated with an estimate of its wiring, the
stage nodes keeping the wiring of the drawing of commit b1b65f0 and each
new tail finger node its tail share of t1's wiring. The figures of Section
4 carry that estimate. In the trial the drawing followed the schematic, and
``make wireloads`` (``sbpll/wireloads.py``) replaced the estimate by the
extracted wiring of the trial's drawing of commit 43a4aa9, 215 capacitors of which
151 are couplings, by the rules of Section 2.1. The stage outputs kept 58.7
to 72.7 fF of wiring, and each tail finger node carries 13 to 22 fF against
the 2 to 9 fF estimated. The drawing, its wiring and the tuning bench on
both netlists at ss are described in the note on the trial.
