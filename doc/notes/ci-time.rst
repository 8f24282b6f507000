=====================================
CI: schedule, job times and budget
=====================================

1. Schedule
===========

``.ci/run`` installs the tools, builds the netlists, the ring's layout and
its extraction, runs ``make test`` and then ``signoff run`` on each
configuration in ``signoff/``. signoff's ``-j`` counts jobs, each one bench
at one corner or one mismatch sample. The command benches loop, model,
jitter and spur run several ngspice decks at once, and in the last measured
run (section 5) they held 8 cores at a load of 15.

In CI a command bench therefore runs one deck at a time freely and every
further deck only while it holds a slot. ``.ci/run`` makes one slot file for
every four cores in a folder named by ``SBPLL_SLOTS``, and ``sbpll/spice.py``
locks a slot for each further deck and hands the lock to ngspice, so the
slot frees when that run ends. Jobs and slots together never outnumber the cores, so no
bench runs slower for overload. The loop reaches its decks through
``sbpll/spice.py``, so the slots hold it too. The split is given in the
following table.

=====  ==============  =====
Cores  signoff ``-j``  Slots
=====  ==============  =====
8      6               2
4      3               1
2      2               0
=====  ==============  =====

After each configuration ``.ci/run`` prints the wall time of its
``signoff run``, each check's time from ``report.json`` and each bench's and
fault's job time, summed over its runs, with the longest run. signoff's
report holds the checks' times but none of a bench, so the job times are
read from the tools' logs, from the creation of each log, as the tool
starts, to its last write (``sbpll/citime.py``). signoff writes ``LOG.cmd``
before the job waits for its core, so that file's time serves only where
the file system keeps no creation time. A missing report,
check time or log is printed as an error and fails CI. The last line gives
the wall time of the whole CI run.

2. Budget
=========

Rows and faults together must come under 300 core-minutes, with the aim of
240. On 8 cores that is 37.5 minutes of perfect packing (30 with the aim),
which leaves room for the build, the tests and the tail of the schedule
within CI's 60 minutes, and a machine with fewer cores must still finish
within two hours. The time of each bench
a corner is given in the following table. The CPU times were measured with
``signoff sim signoff/sbpll.toml BENCH --corner CORNER -j 1`` on a machine
without overload, on commit 24db757 for duty, pfd, divider and kick, with
the decks of 24db757 for dutymon and of 56b26de for dutymon_dc. A time
measured at one corner stands for all three.
The CI column is the job time of the CI run of commit 49f568e divided by
its three corners. That run was overloaded, and its job times are 3.0 to 3.2
times the CPU times measured alone (pfd, divider, kick).

==============  ========  ==============  =============  =========================================
Bench           Corners   CPU a corner    CI a corner    Runs a corner
==============  ========  ==============  =============  =========================================
loop            3         see below       1545 s         search, fit and four lock runs
duty            3         303 s (tt)      830 s          nominal and 20 mismatch samples
dutymon         3         188 s (tt)      824 s          one clocked sweep at 400 MHz
pfd             3         246 s (tt)      797 s          one deck of short transients
divider         3         224 s (tt)      709 s          one command bench
kick            3         194 s (tt)      573 s          one command bench
model           3         510 s (tt)      549 s          fit decks four at a time, cocotb
dutymon_dc      3         350 s (ff)      none           nominal and 10 mismatch samples
dutymon_offset  0         933 s (tt)      2498 s         no longer in CI
==============  ========  ==============  =============  =========================================

dutymon took 166 s at ss and 324 s at ff (the 400 MHz runs of the duty
monitor's trip note, section 2). The DC bench took 39 s at tt and 350 s at
ff with its nominal run and ten samples, and 75 s at ss before its sweep
was shortened. The model's figure is its 8.5 minutes of wall time with its
decks one at a time, at tt on commit 7c03c6c. The other benches of the CI run (tuning,
d2s_range, biasgen, supply, pump, spur, ripple, jitter, logic, reset, flow)
took 7400 s of job time together, about 2400 CPU s at the same overload.

The loop's CPU time was not measured here. The loop's fallback note gives
622 and 615 CPU s for its check runs and 255 and 257 s for its settling runs
at tt, which with its fit and its searches make about 2300 CPU s a corner.
Its rework adds about 4320 s of 12-cycle whole transistor runs over the three
corners.

The rows and faults then add up to about 360 core-minutes, over the 300,
and 187 of them are the loop's. On 8 cores that is at least 45 minutes for
the rows and faults, and the loop, at about 62 CPU minutes a corner with
one deck free and a share of two slots, sets a tail of 30 to 60 minutes,
so a CI run is expected to take 50 to 70 minutes. The shares are given in
the following table.

==================================  ============
Part                                Core-minutes
==================================  ============
loop, search, fit and lock runs     115
loop, 12-cycle whole runs           72
model                               26
duty                                15
pfd                                 12
dutymon                             11
divider                             11
kick                                10
dutymon_dc                          8
other benches                       40
faults                              40
total                               360
==================================  ============

The faults' share is an estimate. The cp2 fault reruns the model bench at
three corners (26), the duty monitor fault rebuilds the netlists and the
ring and runs the DC bench (about 5), and two logic faults rerun the logic
bench, whose time was not measured here. The budget of 300 is met only once
the loop comes under about 125 core-minutes, and the aim of 240 under about
65.

3. Benches over 10 CPU minutes a corner
=======================================

Measured without overload, pfd, divider, kick, duty and dutymon each take
under 5.5 CPU minutes a corner, duty with its nominal run and the 20
mismatch samples that its row needs. Their CI job times of 9.5 to 14
minutes a corner came from the overload of section 1, which the slots now
remove. None of them was shortened, and their figures are unchanged. Of
the other benches, d2s_range took 98 CPU s at tt and jitter 230 CPU s at ss,
its one corner, running one deck at a time from an empty slot folder (commit
a7d4491). jitter printed 19.81 ps, the 19.8 ps of its note.

The loop takes over 10 CPU minutes a corner. It is being reworked apart
from this note and is not shortened here.

The DC bench took 70 to 155 s a run at ff, where ngspice steps gmin at
every point of the sweep, against 3 to 11 s at tt and ss. Its sweep now
holds 400 points from 42 to 58% of VDD, 0.04% apart, in place of 1000
points from 40 to 60%. At ff the nominal run took 33 CPU s against 69
(``signoff sim signoff/sbpll.toml dutymon_dc --corner ff --samples 0``,
commits 0650271 and 56b26de). At tt the nominal run and the ten samples gave
the same trips within 0.01% before and after (44.85 to 45.05% against 44.86
to 45.06% for the low trip and 54.91 to 55.15% against 54.90 to 55.14% for
the high trip, ``--samples 10``, schematic). At ff the shortened bench took
29 to 34 s a run and 350 s in all, and its ten samples gave 44.82 to 45.02%
and 54.92 to 55.14%, against 44.83 to 45.03% and 54.92 to 55.15% before.

4. Clocked mismatch samples
===========================

dutymon_offset ran ten clocked sweeps a corner and took 7494 s of job time
in the CI run of commit 49f568e, the largest share. The mismatch rows now
read the DC bench with the same seeds, and dutymon_offset stays in the
configuration for reruns, with no row. The comparison of the two benches is
in the duty monitor's trip note (section 4).

5. Earlier runs
===============

Once every bench simulated the extracted ring, a CI run of commit ad54444
did not finish within two hours. Magic's netlist holds every finger and end
dummy of the ring as a device (400 against the schematic's 186), and every
bench that holds the ring ran about twice as long. ``make extract`` now
merges the ring's parallel fingers into multiplied devices and drops the
dummies (ring layout note, section 7). The ring alone runs 2.1 times as
fast, the whole loop 1.2 times, with the same waveforms. The loop bench
runs its settling pair and its check pair at once, and the model fit runs
its decks four at a time (3.1 minutes of wall time at tt against 8.5, with
the same figures, commit 7c03c6c). The duty monitor's fault is caught by
the DC bench in seconds a corner. signoff starts each bench in the order of
its first row, so the rows of the long serial benches come first.

``.ci/run`` on a fresh clone of commit 49f568e (fingers merged, flow, spur
and duty monitor fault in) took 5622 s: 110 s for the ring's configuration
and 5475 s for sbpll's, of which 4307 s for the rows and 1167 s for the
faults. Its jobs added up to 32380 s, so the rows' stage ran 7.5 jobs at
once on average. The largest shares are given in the following table.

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

In a CI run of commit f2ee329 the model bench at ff gave band 0's stop
3.8 mV higher and the divider's delay 3 ps longer than the run before. The
fit's decks share one folder, and each start rewrote ngspice's init file
there, so a deck that started meanwhile read it empty and ran without the
kit's compatibility mode. The init file is now written aside and moved into
place whole, and a test checks the logs of six decks started in one folder.

No whole CI run was made with the slots or the DC mismatch rows.
