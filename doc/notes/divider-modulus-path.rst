==============================================
divider: modulus path of the first 2/3 cell
==============================================

1. Failure
==========

The first cut of the divider built every 2/3 cell from two TSPC flip-flops, F
(the output) and M (the modulus), and passed the modulus to the cell before it
from M's output node through an inverter. Cell 1 had F inverters of 0.84/0.42
and 1.68/0.84 and a stage-1 pull-up of three 1.0 um pfets in series in M. Hand
runs of the schematic at tt with the clock through two kit inverters gave the
results in the following table.

.. table:: First cut at tt, hand runs on the schematic

   ==========  ==========================================================
   Input       Result
   ==========  ==========================================================
   1.85 GHz    every N from 16 to 28 counts
   2.2 GHz     every odd N gives a period of N - 1, every even N counts
   ==========  ==========================================================

Only the odd ratios failed, so cell 1 missed its extra cycle while p0 was set.

2. Cause
========

Cell 1 decides to swallow a cycle at the clock edge after its F output rises,
so the modulus from cell 2 must arrive within one input period. A run at
1.85 GHz gave the delays of that path, which are listed in the following table.

.. table:: Modulus path of the first cut at 1.85 GHz, tt

   ==========================================  ==========
   Step                                        Delay (ps)
   ==========================================  ==========
   cell 1 clock to F                           88
   F through two inverters to cell 2's clock   122
   cell 2 clock to M                           95
   M inverter                                  45
   cell 1 stage 1 of M rises                   130
   slack to the next clock edge                60
   ==========================================  ==========

3. Fix
======

Cell 1's F inverters were widened to 2.0/1.0 and 3.0/1.5 and its stage-1
pull-ups to 2.0 um. The modulus is now taken from the stage-2 node of the next
cell's M flip-flop, which holds the inverse of M for the whole time that the
next cell's clock is high. Cell 1 samples it at its next edge, while that clock
is still high, so the stage-3 delay and the inverter drop out of the path. A
stage-2 node can only fall while its clock is high and is precharged when the
clock falls, so the cell before never sees a false modulus.

After the fix the hand runs at tt counted every N at 2.75 GHz, and N = 17
failed at 2.9 GHz. The ``divider`` testbench then gave no miscount at tt, ss
and ff at its test frequencies of 1.85 GHz, 1.0 GHz and 2.3 GHz.
