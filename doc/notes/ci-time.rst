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
further deck only on an idle core. ``.ci/run`` writes the count of cores
into a file named ``cores`` in a folder named by ``SBPLL_SLOTS``, and
``sbpll/spice.py`` starts a further deck only while the machine runs fewer
ngspice processes than that count (``spice.idle_core``). signoff's ``-j``
takes every core. Two benches that read the count at the same moment can
both start a deck, so the machine may run a deck or two over its cores for
a while.

signoff starts each bench in the order of its first row, the locked limits'
rows ahead of the project's own, and the loop's first row comes after those
of tuning, model, jitter, duty (63 runs) and dutymon, so the loop benches
start about 25 minutes into sbpll's run and end last. In the run of commit
2af55c1 (section 2) a loop bench could start a deck beyond its first only
on an idle core, which the deck benches queued after it seldom left, and
77 minutes into ``.ci/run`` the loops at ss and ff were still in their
whole runs, which start within ten minutes of the bench when it runs alone
(section 3). The loop bench therefore
keeps three decks going freely in CI (``FREE_DECKS`` in ``sbpll/loop.py``,
``spice.keep_free``), one for its check chain, one for its whole pair and
one for a band's other runs, and a further three on idle cores (six in
all). Within the bench a waiting run of a lower rank takes the next seat:
the check chain (free runs beside the lock point, drift trim, then the
late, early and held runs, the held run first), then the whole pair, then
the stop search, the oscillator table and the settling pairs, and the
model's fit last. The whole pair and the check chain start as soon as the
transistor band's lock point is known, beside its stop search and table,
and the fit starts beside the bands. Up to commit 4a55ad3 ``.ci/run`` kept
one slot file for every four cores (signoff ``-j 6`` and two slots on 8
cores), and a further deck ran only while it held one. A slot folder with
slot files still works so for runs outside CI.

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
within two hours.

``.ci/run`` on a fresh clone of commit 9be1645, with an empty HOME, took
2780 s on 8 cores, with 59 s for the ring's configuration and 2685 s for
sbpll's, and 235 core-minutes of jobs. Other simulations shared the machine
for part of that run. The kick bench, which now also measures r, took 866 s
over the three corners, and the model bench, which now judges the gain box,
726 s. The sign-off run's jobs are over the 150 core-minutes that fit a
two-core machine within two hours.

``.ci/run`` on a fresh clone of commit 59fdc25 (the reworked ring), with an
empty HOME, took 2525 s on 8 cores, with 2428 s for sbpll's configuration and
210 core-minutes of jobs. On a fresh clone of commit 4728d79, where the
model's fit holds each VBP level for 16 ns instead of about 5 ns (model kvbp
settling note), it took 3824 s, with 318 core-minutes of jobs, while a loop
bench at ss (four decks, lowered priority) shared the machine for about the
first 55 minutes. Every bench's job time rose by 1.2 to 1.5 times against the
run of 59fdc25, and the loop's and the model's by twice (loop 6088 s against
3045 s, model 970 s against 472 s), so the run's own time was not measured
apart from that load. Both are over the 150 core-minutes that fit a two-core
machine, and the second is over CI's 60 minutes on 8 cores as run.

On a fresh clone of commit 6b8b9bd (jitter bench's settled gain windows,
bias noise breakdown), with nothing else running for all but its first few
minutes, ``.ci/run`` took 3911 s on 8 cores, with 317 core-minutes of jobs
(loop 5614 s, duty 1517 s, dutymon_dc 1328 s, d2s_range 1303 s, kick 1216 s,
model 856 s). That is over CI's 60 minutes on 8 cores and over the 150
core-minutes. Benches that the fit does not touch (duty, divider, kick)
also ran 1.2 to 1.4 times longer than in the run of 59fdc25, so part of the
rise is the machine's, but the fit's longer windows add to the model's and
the loop's time in every run.

``.ci/run`` on a fresh clone of commit bc9b9d2, with an empty HOME, took
2612 s on 8 cores: 83 s for the ring's configuration and 2487 s for sbpll's,
of which 2097 s for the rows and 388 s for the faults. Its jobs added up to
13033 s, 217 core-minutes, against the 300. A job's time is its command's
wall time, so the loop's figure holds the decks that its slots let it run
beside its free one. The job times of that run, summed over the three
corners or the samples, are given in the following table.

==========================  =====  ========  =======
Job                          Runs  Job time  Longest
==========================  =====  ========  =======
loop                            3    4655 s   1701 s
duty                           63    1223 s     31 s
divider                         3     825 s    304 s
pfd                             6     801 s    274 s
dutymon                         3     775 s    361 s
kick                            3     658 s    257 s
model                           3     562 s    224 s
dutymon_dc                     33     440 s     40 s
biasgen_startup                 3     406 s    201 s
fault cp2_switch_leak           8     385 s    143 s
spur                            3     366 s    137 s
tuning                          6     364 s    144 s
supply                          3     355 s    155 s
d2s_range                       3     337 s    132 s
flow                            1     252 s    252 s
pump                            6     172 s     70 s
jitter                          1     156 s    156 s
fault ferr_wraps                2      66 s     66 s
logic                           1      65 s     65 s
biasgen_dc                      3      65 s     25 s
fault div_write_no_restart      2      63 s     63 s
fault dutymon_taps_swapped      5      39 s     30 s
==========================  =====  ========  =======

The loop's 1701 s at ff set the tail of the rows' stage. Measured alone
through ``signoff sim`` with four decks at once (commit fa94203), the loop
bench took 1648, 1475 and 2342 CPU s and 545, 497 and 855 s of wall at tt,
ss and ff.

CI's own run of commit 28079f2, whose loop bench runs in every band that
the search can keep, did not end within its 7200 s. Here the runs of
``.ci/run`` on fresh clones of commits c5300d2 and 4a55ad3 were stopped
once they showed the schedule. In both the loop benches started 25 to 26
minutes into sbpll's run, behind the 63 runs of duty, and in the second
d2s_range had run band 0 at tt for 11 minutes 60 minutes into the run, in
one of the three seats that the loops left. On a fresh clone of commit 2af55c1 (every core to signoff, further decks
on idle cores, halving in ss band 0 alone) the ring's configuration took
165 s and the loop benches started 28 minutes into sbpll's run. 77 minutes
into ``.ci/run`` the loops at ss and ff were still in their whole
transistor runs, and the run was stopped later, when the machine was shut
down, so its wall time and job times are not recorded. The loop benches'
CPU time was taken then as about 18600 s over the three corners, from runs
on a loaded machine (section 3).

On a fresh clone of commit 4819fe8 (ranked seats and three free decks for
the loop, section 1), with an empty HOME and nothing else running,
``.ci/run`` took 3584 s on 8 cores: 84 s for the ring's configuration and
3455 s for sbpll's, of which 3052 s for the rows and 401 s for the faults.
The loop benches started 9.5 minutes into sbpll's run and ended after 1724,
1642 and 2152 s of wall at tt, ss and ff (2877, 2589 and 3887 CPU s), and
the rows' stage ended five minutes after the loop at ff. While the loops
ran the machine held 13 to 14 ngspice processes on its 8 cores, so each
job's time is its share of a loaded machine. The jobs add up to 24891 s,
415 core-minutes, over the 150 core-minutes that fit a two-core machine
within two hours and over the 300 of the budget above. The run's 59.7
minutes are just under CI's 60 minutes on 8 cores. A second run, on a
fresh clone of commit 27023d5, whose changes to 4819fe8 touch documents, the
pending list's reasons and the datasheet generator, took 3720 s (62.0
minutes): 3546 s for sbpll's configuration, of which 3216 s for the rows
and 330 s for the faults, with 26131 s of jobs (436 core-minutes). It
started the loop benches 9.6 minutes into sbpll's run and they ended after
1840, 1695 and 2332 s of wall. Its rows' stage ended with the ten mismatch
samples of dutymon_dc at ff, 70 s each, about five minutes after the loop
at ff. CI is therefore at its 60 minutes on 8 cores, over it in the second
run by two minutes. The job times of the first run, summed over the
corners or the samples, are given in the following table.

==========================  =====  ========  =======
Job                          Runs  Job time  Longest
==========================  =====  ========  =======
loop                            3    5520 s   2153 s
kick                            3    2683 s   1105 s
dutymon                         3    2376 s   1160 s
d2s_range                       6    2245 s    620 s
duty                           63    2020 s     55 s
model                           3    1479 s    531 s
dutymon_dc                     33    1328 s     82 s
pfd                             6     984 s    336 s
divider                         3     956 s    338 s
spur                            3     868 s    319 s
biasgen_startup                 3     723 s    271 s
jitter                          1     654 s    654 s
fault cp2_switch_leak           8     597 s    215 s
tuning                          6     573 s    257 s
flow                            1     512 s    512 s
supply                          3     391 s    187 s
biasgen_dc                      3     218 s     78 s
pump                            6     184 s     65 s
bias_noise                      6     152 s     52 s
logic                           1     138 s    138 s
fault dutymon_taps_swapped      5     135 s     73 s
fault ferr_wraps                2      80 s     80 s
fault div_write_no_restart      2      72 s     72 s
==========================  =====  ========  =======

3. Benches over 10 CPU minutes a corner
=======================================

Measured without overload, pfd, divider, kick, duty and dutymon each take
under 5.5 CPU minutes a corner, duty with its nominal run and the 20
mismatch samples that its row needs (``signoff sim ... -j 1`` on commit
24db757, 246, 224, 194, 303 and 188 CPU s at tt). Their CI job times of
9.5 to 14 minutes a corner in the run of commit 49f568e came from the
overload of section 1, which the slots removed, and in the run above they
took 3.8 to 6 minutes a corner. None of them was shortened, and their
figures are unchanged. d2s_range took 98 CPU s at tt and jitter 230 CPU s at
ss, its one corner (commit a7d4491).

The loop is the bench most over 10 CPU minutes a corner. It holds the
specification's two-run arrangement in every band that the search can keep
at N = 28: the settling runs of both signs in each kept band, and in the
kept band with the lowest lock point the 12-cycle whole transistor runs of
both signs that the model's agreement row needs and the drift, late, early
and held check runs. Measured through ``signoff sim`` with three decks at
once, on the work that became commit c5300d2, it took 5379 CPU s at tt
(2173 s of wall) and 7686 CPU s at ff (3078 s), and its longest single
run 1029 s at ff (loop_run_cpu at most 1800 s), while other simulations
shared the machine. Before the late and early check runs were cut to the
three edges that their first correction needs, and with the whole and check
runs in both kept bands, it took 9743 CPU s at tt.

On an otherwise idle machine the same bench (commit 23b982f, ``signoff
sim``, four decks, tt and ff side by side on 8 cores) took 2547 CPU s and
875 s of wall at tt and 3779 CPU s and 1338 s at ff, with its longest run
553 s at ff, and gave the same figures. Each run took about half the CPU
time of the loaded runs above. At ff its held check run waited about 160 s
for a seat behind the whole pair, and the model's fit ran after the bands.
With the ranked seats and the early start of section 1 (the work that
became commit 7e52c42, four decks, ss and ff side by side) it took 3506 CPU
s and 1043 s of wall at ff and 2232 CPU s and 616 s at ss, with the same
figures as before at both corners. It is kept whole for the rows that it
holds.

d2s_range runs each band as its own run (row parameter ``stop_band``). At
ss one deck of both bands took 25 minutes on an idle core with the last
10 mV halved four times in both bands (the work that became commit
c5300d2), and 30 minutes, its time-out, before a band's later points started
with 120 ns once one had needed it. Only ss band 0, which stops 1.7 mV
above its row, needs the halving, so only its row sets the finer step
(``stop_finest``); the others keep 10 mV steps, which give a top that is
lower or equal. In the run of ``.ci/run`` on commit 2af55c1, with the
machine running up to 11 ngspice processes on 8 cores, its six runs took
468 and 399 s at tt, 965 and 733 s at ss and 406 and 512 s at ff of wall
(band 0, band 7), and gave tops of 1.039 and 1.119 V at tt, 1.10169 and
1.197 V at ss and 1.111 and 1.161 V at ff. The ss band 0 run stays over 10
minutes for its row.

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
its first row, with the locked limits' rows first, and the project's own
rows put those of the long serial benches ahead of the rest.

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

