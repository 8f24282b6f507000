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
fb edges that the bench drove in the window (``python3 -m sbpll.ferr
--model-only``, model). The first points that read +127 and -128 are at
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

The sweep took 321 CPU s in Icarus.

3. Transistor points
====================

TRANSISTOR

4. Plot and table
=================

``make ferr`` runs the bench at tt, copies its table to
``doc/ferr_table.txt`` and draws ``doc/img/ferr.png`` (``sbpll.plots
ferr``).

.. image:: ../img/ferr.png
