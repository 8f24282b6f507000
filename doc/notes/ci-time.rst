=====================================
CI: wall time with the extracted ring
=====================================

1. Failure
==========

Once every bench simulated the extracted ring, a CI run of commit ad54444
did not finish within two hours. Magic's netlist holds every finger and end
dummy of the ring as a device (400 against the schematic's 186), and every
bench that holds the ring ran about twice as long.

2. Fixes
========

- ``make extract`` merges the ring's parallel fingers into multiplied
  devices and drops the dummies (ring layout note, section 7). The ring
  alone runs 2.1 times as fast, the whole loop 1.2 times, with the same
  waveforms.
- The loop bench runs its settling pair and its check pair at once.
- The model fit runs its per-band bias, oscillator and stop decks, and the
  PFD, divider, preset and C1 decks, four at a time. The model bench at tt
  took 3.1 minutes of wall time against 8.5 and printed the same figures
  (``signoff sim signoff/sbpll.toml model --corner tt``, commit 7c03c6c).
- The swapped-taps fault of the duty monitor is caught by a DC bench of the
  ladder and comparators (dutymon_dc), which takes seconds a corner, in
  place of the clocked dutymon bench, which took about 8 minutes a corner.
  The fault stage of signoff runs each fault's corners two at a time, so
  that stage took 1167 s in the CI run below.
- signoff started each bench in the order of its first row, so the rows of
  the long serial benches (d2s_range, kick) now come before the short
  mismatch samples of dutymon_offset, which filled the end of the last run
  at a load of 3 to 4 on 8 cores.

3. Failure on the way
=====================

In a CI run of commit f2ee329 the model bench at ff gave band 0's stop
3.8 mV higher and the divider's delay 3 ps longer than the run before. The
fit's PFD, divider, preset, C1 and stop decks share one folder, and each
start rewrote ngspice's init file there, so a deck that started meanwhile
read it empty and ran without the kit's compatibility mode (its log lacks
"Compatibility modes selected: hs a"). The init file is now written aside
and moved into place whole, and a test starts six decks in one folder and
checks every log for that line.

4. Measured
===========

``.ci/run`` on a fresh clone of commit 49f568e (fingers merged, flow, spur
and duty monitor fault in, the last three fixes above not yet made) took
5622 s: 110 s for the ring's configuration and 5475 s for sbpll's, of which
4307 s for the rows and 1167 s for the faults. Its jobs added up to 32380 s
of wall time, so the rows' stage ran 7.5 jobs at once on average. The
largest shares are given in the following table.

=================  ===========  ==========================================
Bench              Job time     Runs
=================  ===========  ==========================================
dutymon_offset     7494 s       10 mismatch samples at each corner
loop               4636 s       one a corner, up to four decks at once
duty               2491 s       20 mismatch samples at each corner
dutymon            2473 s       one a corner
pfd                2392 s       one a corner
divider            2128 s       one a corner
kick               1719 s       one a corner
model              1647 s       one a corner
=================  ===========  ==========================================

The later fixes were checked by single runs, not by a whole CI run.
``signoff run signoff/sbpll.toml --only faults`` on a fresh clone of commit
1c4b4f8 caught the duty monitor fault with dutymon_dc in 85 s (54.93 to
54.99% against 44 to 46%), and the cp2 fault at ss (relock 2.36 us against
2 us) with each model corner taking about 4.5 minutes on a loaded machine.
That run was stopped once both were seen, to free the machine.
