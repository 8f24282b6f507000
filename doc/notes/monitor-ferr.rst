=====================================
Frequency monitor over its range
=====================================

1. Design
=========

FERR holds the number of divider edges counted over 1024 reference cycles,
less 1024, in two's complement, and saturates at -128 and +127. One count
is therefore 1/1024 of the reference (0.098%), and the register follows
the frequency error from -12.5% to +12.4%. The count reaches the reference
domain through the Gray-coded synchroniser, so each window holds the edges
of the 1024 cycles that start two cycles before the edge that opens it.

The arithmetic from count to FERR is written once in Python
(``sbpll.ferr.ferr_from_count``) and is checked against the controller in
Icarus at every point of the sweep below.

2. Sweep on the model
=====================

The cocotb cases sweep_ferr_n16 and sweep_ferr_n28 run the controller in
Icarus against the sampled model's oscillator and divider (nominal fit,
band 4). The model runs with its pump off and VCTRL at the preset whatever
the sequencer asks, so that div_rst never stops the count, and its band
curves are scaled for each error in turn. The divider's phase runs on
across each change. Each error fills exactly one window, and FERR is read
on the register bus after the window ends. The sweep runs from -30% to
+30% in steps of 2.5%, with steps of 0.5% from 10% to 15% of either sign,
41 errors at each N.

At all 82 points FERR equals the Python arithmetic applied to the number of
fb edges that the bench drove in the window (bench ferr at tt on commit
a6696f9, model). The first points that read +127 and -128 are at
+12.5% and -12.5% at both N, and every point beyond them reads the same
value. The points next to them are given in the following table (model,
N = 16 and N = 28 alike).

=========  =====  =====
Error      Count  FERR
=========  =====  =====
-13.0%     891    -128
-12.5%     896    -128
-12.0%     901    -123
-11.5%     907    -117
+11.5%     1141   117
+12.0%     1147   123
+12.5%     1152   127
+13.0%     1157   127
=========  =====  =====

A run of the sweep alone (``python3 -m sbpll.ferr --model-only``) took 321 CPU s in
Icarus.

3. Transistor points
====================

Three points run the extracted ring with schematic biasgen, vbuf, d2s and
the transistor divider at N = 28 in band 7, with VCTRL held at 0.700,
0.660 and 0.625 V (bench ferr at tt on commit a6696f9, ``signoff sim signoff/sbpll.toml
ferr --corner tt``). The divider's reset falls at 20 ns, and the run then
counts and times the fb edges over 4 reference cycles from 40 ns. A 1024
cycle run of the ring would take hours, so the count that the controller
would hold is scaled from the mean fb period over those 4 cycles. Either
neighbour of the scaled count is a count a window can hold, so both FERR
values are given. The true error is that of the ring's own frequency
against 28 times 25 MHz. The results are given in the following table
(extracted ring, tt).

==========  ===========  ===========  ============  =============  ===========
VCTRL       Ring         True error   Ring over fb  Scaled count   FERR
==========  ===========  ===========  ============  =============  ===========
0.700 V     636.40 MHz   -9.085%      27.999        931.0          -93 or -92
0.660 V     705.76 MHz   +0.823%      28.000        1032.4         8 or 9
0.625 V     765.97 MHz   +9.424%      28.000        1120.5         96 or 97
==========  ===========  ===========  ============  =============  ===========

In each run the ring's frequency is 28 times that of fb within 0.004%, and
the FERR that the controller would report lies within one count of 1024
times the true error. The longest of the three runs took 301 CPU s, and
the whole bench, with the Icarus sweep beside the first two runs, took
17 minutes of wall time on a shared machine.

4. Plot and table
=================

``make ferr`` runs the bench at tt, copies its table to
``doc/ferr_table.txt`` and draws ``doc/img/ferr.png`` (``sbpll.plots
ferr``). Its run on commit 610d4af gave every figure above again, with the
longest transistor run at 279 CPU s and 15 minutes of wall time.

.. image:: ../img/ferr.png
