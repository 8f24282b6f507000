==========================================
lockdet: hold taken by the reset state
==========================================

1. Failure
==========

In the pfd testbench the hold flip-flop started set in some runs, because
a kit flip-flop without reset has no defined initial state. With arm high,
the sticky hold then dropped the phase detector's enable, so the runs at
-100 ps and -500 ps showed no pump charge. A first window delay of about
1.0 ns also sampled up and dn before the end of the reset pulse, so early
and late were both set at zero phase error (pfd testbench run by hand at tt,
schematic).

2. Fix
======

The testbench pulses clear at its start, as the sequencer does. The
window delay was made three dlygate4sd3 cells (about 1.26 ns at tt), after
which both flags stay clear at ±100 ps and set correctly at ±500 ps. The
hold delay adds a dlygate4sd3 and a dlygate4sd1, and hold rose 1.93 ns
after the fb edge of a stopped reference.

3. DN width at holdover entry
=============================

With the reference stopped, the last DN pulse was 2.06 ns wide at tt
(pfd testbench through signoff, schematic), over the 2 ns that C1 may see.
Removing the dlygate4sd1 from the hold delay brought it to 1.95 ns, but
hold then also set in the run with fb 0.5 ns early, whose DN pulse is
0.97 ns wide, and the phase detector was disabled mid-sweep. The hold
delay was put back. The DN width at holdover entry is the hold threshold
plus about 0.45 ns from hold through the enable gate to the reset of the
phase detector, and both scale with the kit's corner delay. A threshold
that clears a 0.5 ns phase error at ff therefore gives more than 2 ns at
ss with this chain, and the 2 ns bound stays open.

The hold flip-flop was later replaced by a latch and the delays were set
again over corners, as described in the note on the lock window and hold
over corners.
