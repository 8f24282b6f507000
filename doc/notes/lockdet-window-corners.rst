=============================================
lockdet: lock window and hold over corners
=============================================

1. Failure
==========

With the window made of three dlygate4sd3 cells, the pfd testbench ran
clean at tt but not at the other corners (pfd testbench through signoff at
ss and ff, schematic). At ss hold was set after the first fb edge of every
run, so the phase detector stayed disabled and no pump charge was seen. At
ff early was set at -100 ps and hold at -500 ps.

2. Cause
========

The dlygate4sd3 cell is slower at tt than at ss. A scratch run of single
cells driven from a buf_2 gave the delays below, next to the phase
detector's own reference-to-UP delay and reset pulse.

=====================  ======  ======  ======
Delay (ps)             tt      ss      ff
=====================  ======  ======  ======
ref to up rising       458     623     356
reset pulse            453     637     331
dlygate4sd3_1          387     317     279
clkdlybuf4s50_1        371     488     282
dlymetal6s2s_1         63      87      49
=====================  ======  ======  ======

At ss the old chain ended 0.95 ns after ref, before UP and DN had fallen
even at zero phase error, so both flags and hold were taken inside every
reset pulse. At ff the chain shrank less than the phase detector did.
Neither resistor nor MIM capacitance stays put over these corners (an RC
stage of res_high_po and cap_mim_m3_1 moved by the same factors as the
gates), so every delay scales and the window can only track.

3. Fix
======

The window is three clkdlybuf4s50 cells and a dlymetal6s2s, which scale
like the phase detector's own path. Hold is now an SR latch of two nand2
cells set by a nand3 of DN, arm and fb delayed by two dlygate4sd3 and two
clkdlybuf4s50 cells. The dlygate4sd3 cells keep the hold delay nearly flat
from tt to ss, where the reset pulse is widest and the DN cut slowest. The
latch saves the clock-to-Q of a flip-flop, which was the largest part of
the delay from the hold decision to the end of DN. The testbench now uses
the core's and2b enable gate and adds one short run at each of ±150, ±200,
±250, ±300 and ±350 ps for the window edges.

The results below are from the pfd testbench through signoff at each
corner (schematic).

=========================  ======  ======  ======
Figure                     tt      ss      ff
=========================  ======  ======  ======
early edge (ps)            -225    -275    -175
late edge (ps)             275     275     225
wrong flags                0       0       0
hold after fb edge (ns)    1.71    1.87    1.28
DN at holdover entry (ns)  1.88    2.12    1.40
reset delay (ps)           456     643     338
static offset (ps)         63.7    77.6    39.1
=========================  ======  ======  ======

The edges are the midpoints of 50 ps steps, so each is known to ±25 ps.

4. Open
=======

At ss the DN pulse at holdover entry is 2.12 ns, over the 2 ns of the
Holdover entry budget. At ss a locked DN pulse is 1.14 ns wide (0.5 ns of
phase error and the reset pulse), and the cut takes 0.85 ns after the
latch is set (and2b 0.2 ns, then the phase detector's own enable gate,
reset and output stages). A threshold that clears a locked pulse therefore
gives at least 2.0 ns of DN, with no margin. Meeting the budget with margin
needs a faster cut inside the phase detector, for example the enable gating
UP and DN in the output stage instead of through the flip-flop reset.
