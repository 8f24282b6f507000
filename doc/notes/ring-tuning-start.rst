===================================================
ring: slow operating points from a forced start
===================================================

1. Failure
==========

The first tuning bench started the ring from ``.ic`` values that forced the
first stage 0.6 V out of balance. Every transient then began with an
operating point that ngspice found only after gmin or source stepping. At
ff one point (band 1, fifth VCTRL step) took 200 s, and the whole sweep of
25 ns runs took about 10 minutes of CPU against a 3 minute aim.

2. Fix
======

The ring now starts from its balanced operating point, and a current
pulse of 200 uA for 0.3 ns into one first-stage output (60 fC) kicks it.
The runs were also cut to 16 ns, with the frequency taken from 4 ns on. The sweep of
48 points took 2.4 minutes at tt, 2.6 at ss and 3.9 at ff with two runs
sharing the machine.
