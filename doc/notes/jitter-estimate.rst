=======================================================
jitter: integrated jitter estimate at the slow corner
=======================================================

1. Method
=========

The bench ``jitter`` (``python3 -m sbpll.jitter``) gives the integrated
jitter from 10 kHz to 12.5 MHz at 700 MHz, N = 28. The figure is an estimate
from simulated sensitivities and device noise. ngspice's devices are silent
in transient, so no run of the bench is a simulated random jitter.

The operating point is found as the loop bench finds it, by its band choice
and secant search on the oscillator deck. The ring, biasgen, vbuf, d2s and
outbuf (200 fF load) then run at that point, with the divider's clock pin as
10 fF. The ring first runs without kick sources, and its rising crossings of
outp - outn place every kick at its intended phase of the ring's own cycle,
between the two crossings of the cycle it falls in. The period of the last
eight cycles must be settled within 1%. Three transients of 200 steps a cycle
are then compared: one with the kick sources at zero, one with charge kicks
of 1.5 fC on the first stage's p output and one with kicks on its tail. Each
holds 24 kicks spread over a cycle, each followed by three cycles, and the
phase step of a kick is the change of the settled shift of the outp - outn
crossings against the unkicked run. Four kicks (at 1/8, 3/8, 5/8 and 7/8 of
the cycle) are repeated at twice the charge one spacing later, at the same
phase of the unkicked ring. The linearity check is the least-squares slope of
the four doubled steps against their single kicks' steps, which must lie
within 1.8 to 2.2. The n output's ISF is the p output's half a cycle on, by the ring's
differential symmetry. The stages are found from the ring's ports in the
netlist, so the extracted ring needs no change.

The first stage is then held at 16 points of the unkicked run's last cycle,
its inputs by sources and its outputs and tail through noiseless 1 ohm sense
resistors. .noise at each point gives every device's drain current noise,
white and flicker, at the node that senses it. A device between two stage
nodes takes the difference of their ISFs. White noise goes through the
cycle's mean of ISF squared times the noise, and flicker through the square
of the cycle's mean of ISF times the noise's square root (Hajimiri and Lee, A
general theory of phase noise in electrical oscillators). The four stages
add alike.

Noise on VBP from biasgen, vbuf and the idle pumps, and on the ring's own
tail bias from its mirror, goes through the oscillator gains that test
currents of 20 uA into each node give. The loop model is fitted at the same
corner on the band in use. The ring and VBP noise are shaped by 1/(1+L), each
pump by its own path over 1 + L, and the PFD, divider and reference by
L/(1+L), times N squared in phase. Pump noise is taken with UP and DN on for
the PFD's reset delay. The edge noise of outbuf's last stage at its threshold,
over its charging current, gives one edge's jitter, and its square over the
buffer's delay scales it to d2s and to the PFD and divider path by their
delays. The PFD's and divider's gates are not simulated for noise. The
reference is an assumed crystal at -150 dBc/Hz, flat, at 25 MHz.

2. Figures at ss
================

The figures below come from ``signoff sim signoff/sbpll.toml jitter --corner
ss`` on the schematic ring (1.71 V, 125 C, high resistance and capacitance),
band 6, VCTRL 0.7185 V, at commit 03fc9e1. The bench took 496 CPU s, 103 s
in its longest run. ``make phase-noise`` at commit 61b9c08 gave the same
figures in 562 CPU s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Source
     - Estimate
     - Budget
   * - Ring (stages and own mirror)
     - 7.6 ps
     - 11 ps
   * - Pumps
     - 2.6 ps
     -
   * - Bias on VBP (biasgen, vbuf)
     - 27.1 ps
     -
   * - Pumps and bias
     - 27.3 ps
     - 5 ps
   * - PFD and divider
     - 0.05 ps
     - 3 ps
   * - d2s and outbuf
     - 0.01 ps
     - 3 ps
   * - Reference (assumed)
     - 0.4 ps
     -
   * - Total
     - 28.3 ps
     - 13 ps (limit 15 ps)

The free-running ring reads -95.4 dBc/Hz at 1 MHz against the -92 dBc/Hz of
the plan. The ISF of the p output has an rms of 0.125 and a mean of 0.033,
the tail's 0.041 and -0.018, normalised to the node's charge swing. The
doubled kicks gave 2.11 and 2.13 times the single kicks' steps. The phase
noise by source is plotted in doc/img/phase_noise.png (``make phase-noise``).

The same bench ran once on the extracted ring, in a scratch copy of the
project with the drawn ring in place (commit 168b7b5 of the main line with
this bench added). It found the ring's stages from the extracted netlist
unchanged and gave the figures below, 1079 CPU s in all and 238 s in its
longest run, so the bench's minutes allow for the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure (jitter, ss, extracted ring)
     - Estimate
   * - Band, VCTRL at 700 MHz
     - 7, 0.605 V
   * - Ring
     - 4.4 ps
   * - Pumps
     - 2.4 ps
   * - Bias on VBP
     - 19.2 ps
   * - Total
     - 19.8 ps
   * - Ring free-running at 1 MHz
     - -100.6 dBc/Hz

The bench ran again on the main line once the drawn ring was signed off, with
``signoff sim signoff/sbpll.toml jitter --corner ss`` on commit 97099ae, and
gave the same figures (19.8 ps, ring 4.4 ps, pumps and bias 19.3 ps, ring
-100.6 dBc/Hz at 1 MHz). doc/img/phase_noise.png is plotted from that run.

3. Bias noise on VBP misses the row
===================================

VBP carries 53 nV/rtHz at 1 MHz, and the ring's gain from VBP is
-1619 MHz/V, so the bias alone reads -84.3 dBc/Hz at 1 MHz free-running.
biasgen's amplifier mirror (MAM1, MAM2, 2 by 1 um) gives 55% of that noise
and its replica tail (MTR) 18%, mostly flicker. The replica loop puts the
amplifier's input noise on VBN, and vbuf copies it onto VBP. The loop
removes it only below its bandwidth, so the total of 28.3 ps misses the
15 ps limit. With the extracted ring the lock point falls to band 7, where
VBP carries 47 nV/rtHz and its gain is -1238 MHz/V, and the total of
19.8 ps still misses it.

Larger devices were tried in scratch copies of the cells netlist, with the
bias noise deck of the same bench and operating point (ss, schematic; the
schematics are unchanged). The mirror at 8 by 4 um gave 44 nV/rtHz and
22.4 ps from the bias. With the amplifier's input pair at 16 by 1 um and the
replica and vbuf tails at four times their width and length as well, it gave
42 nV/rtHz and 21.6 ps, and the mirror's white noise then led. A larger
input pair against a weaker mirror, or a low-pass on the VBN that feeds
vbuf, was not tried. A low-pass slow enough to matter would hold VBN far
longer than the 320 ns the bias may take to settle.

A third attempt took a wider input pair against a weaker mirror, since the
mirror's noise reaches the amplifier's input as the square of its gm over the
pair's. The bias noise deck of the bench's run at ss on the extracted ring
(band 7, VCTRL 0.605 V) was split by device first. The mirror gave 54% of the
bias part's jitter squared (41% flicker, 13% white), the replica tail 20%,
the input pair 9%, vbuf's tails 7% and cp2's idle tails 4%. That run also
showed the amplifier's tail at its limit. The pair's source sat at 1.588 V,
0.12 V below VDD, so the tail carried 24 uA where its mirror asks for about
80 uA.

The sizes below were tried in scratch copies of that deck. Each bias figure
is the deck's VBP noise weighted by the bench's own loop shaping and gain, so
that the unchanged deck reads the bench's 19.2 ps. A 50 mV step of VCTRL in
the same copies checked the replica loop. VBN overshot by 34% of the step
with the old sizes and settled to 2% within 23 ns.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Sizes (ss, scratch, extracted ring)
     - VBP at 1 MHz
     - Bias part
     - Step of VCTRL
   * - Unchanged
     - 46.9 nV/rtHz
     - 19.2 ps
     - 34% overshoot, 23 ns
   * - Pair 32 by 0.5 um, mirror 4 by 8 um
     - 30.8 nV/rtHz
     - 12.6 ps
     -
   * - Pair 32 by 0.5 um, mirror 8 by 8 um
     - 31.1 nV/rtHz
     - 12.7 ps
     - 16% overshoot, 28 ns
   * - As above, amplifier tail and its diode twice as wide
     - 30.7 nV/rtHz
     - 12.6 ps
     -
   * - Pair 32 by 0.5 um, mirror 8 by 8 um, replica at 8 units
     - 27.2 nV/rtHz
     - 11.1 ps
     - 21% overshoot, 35 ns
   * - As above, compensation 17 by 17 um
     - 27.2 nV/rtHz
     - 11.1 ps
     - 18% overshoot, 33 ns
   * - Pair 32 by 0.5 um, mirror 4 by 4 um
     - 31.5 nV/rtHz
     - 12.9 ps
     -

With the mirror at 4 by 8 um its gate sat at 1.18 V against 0.86 V at the
amplifier's output, and the replica read 4 mV off VCTRL. At 8 by 8 um the
two sit within 0.1 V. The wider pair lowered the source to 1.52 V and raised
the tail to 35 uA. The replica tail then led with 45%, and doubling the
whole replica (tail, pair device and loads, same current density) halves its
share of VBP's noise for 0.76 mA more at ss. The compensation was left at
12 by 12 um, since the step settled as well without more.

The pair at 32 by 0.5 um, the mirror at 8 by 8 um and the replica at 8 units
then went into the schematic (commit 79370e0). biasgen_dc gave a replica
error of 5.1, 5.6 and 5.6 mV and a VBP error of 5.7, 5.5 and 9.2 mV at tt, ss
and ff (9.0 and 9.0 mV at ff before the change), and biasgen_startup at ss
settled in 129 ns with a dc error of 0.24%. On the same commit, in a scratch
copy of the project, biasgen_startup settled in 101 and 90 ns at tt and ff
(dc error 0.24% and 0.26%), kick at ss gave a margin of 0.141 V (band 1)
and tuning at ss met every row (band 7 reaches 891.5 MHz, band 0 226.3 MHz).
kick at tt and ff, and every bench before the change other than jitter and
biasgen_dc at ff, were not run. The jitter bench at ss then
stopped on its own linearity check. Its bias noise deck read 27.2 nV/rtHz
at 1 MHz, as in the scratch copy, but a doubled kick on the first stage's
tail gave 2.21 times the single one, outside 1.8 to 2.2 (2.04 before the
change).

With the replica back at 4 units and the rest unchanged, the bench stopped
in the same way (2.22, VBP 31.1 nV/rtHz at 1 MHz in its bias noise deck). The
mirror at 8 by 8 um puts about 0.75 pF of gate on its own node, by its area. With the
mirror at 4 by 4 um (same W/L), the reference and tail kick runs of that
bench, repeated in a scratch copy on the new cells, gave 2.16, and the bias
noise deck 31.5 nV/rtHz and 12.9 ps (mirror 10% of it, 3% flicker). The old
cells read 2.05 in the bench's run before the change. The kick times follow
the bench's operating point, which moves a little with biasgen (kicks planned
for 701.2 MHz before the change, 699.3 MHz after it).

The whole bench on the 4 by 4 um mirror planned its kicks for 699.2 MHz and
read 2.21 on the tail and 2.13 on the p output (2.04 and 2.04 before), read
from its run folder before it finished. Its two kick runs were repeated in a
scratch copy with VCTRL driven through 1 ohm rather than 1 kohm and 23 pF,
and the tail still read 2.16, so the charge that the wider pair couples onto
VCTRL is not the cause. The compensation at 17 by 17 um gave 2.16 as well.
The old cells, run on the same two decks, read 2.80. The tail's ratio
therefore follows where the kicks land against the ring's own frequency
(699.3 MHz planned, 704.9 MHz running) far more than biasgen's sizes, and
the check of the tail cannot tell the sizes apart. With no size set that the
bench measures, biasgen keeps its former sizes and the jitter row still misses at 19.8 ps
(``signoff sim signoff/sbpll.toml jitter --corner ss`` on commit a074bc1,
extracted ring, bias part 19.2 ps, 839 CPU s). The best estimate found is
the 8-unit replica with the wider pair and the 8 by 8 um mirror, 11.1 ps
from the bias in the scratch copy, which with the ring's 4.4 ps and the
pumps' 2.4 ps would give about 12.2 ps. The tail's kick check has to
hold at any kick timing before these sizes can be measured by the bench.

4. Failures on the way
======================

- .noise keeps each device's spectra only with a summary count, and ngspice
  then leaves the integrated noise as the current plot, so the bench writes
  the plot before it.
- The first ISF decks held the idle pumps and a switching divider and took
  1293 CPU s for four runs. Without them a run takes 83 s, and the idle
  pumps stay in the noise deck of the bias nodes alone.
- Kick phases read from the unkicked run's edges were off by what earlier
  kicks had advanced the ring. They are read from the kicked run's own edges.
- Doubled kicks placed after the last single kick landed 0.08 rad off their
  single kick's phase on a steep flank of the ISF, and the ratio read 1.45.
  Each is now placed right after its single kick, and the single kicks' ISF
  is interpolated at its phase.
- outbuf's output noise at its threshold, over its slope, gave 1.7 ps an
  edge, because the buffer's gain at a held threshold exceeds its gain
  through a real edge. The output stage's current noise over its charging
  current gives 36 fs.
- The oscillator deck that sets the operating point holds the idle pumps,
  which the ISF decks leave out, so the ring runs at 703.2 MHz there.

5. Rebuilt bias core
====================

``signoff sim signoff/sbpll.toml jitter --corner ss -j 3`` on commit
51cbd07, with the two-stage tail-less amplifier and the latched start-up in
biasgen, d2s biased from VBN, and the extracted ring, gave the figures below
in 373 CPU s (longest run 60 s). The lock point was band 7 at VCTRL
0.607 V with the ring at 704.1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (jitter, ss, extracted ring)
     - Old cells (571049c)
     - Rebuilt (51cbd07)
   * - Ring
     - 4.34 ps
     - 4.30 ps
   * - Pumps
     - 2.37 ps
     - 2.43 ps
   * - Bias on VBP
     - 19.17 ps
     - 22.98 ps
   * - Total
     - 19.81 ps
     - 23.51 ps
   * - VBP noise at 1 MHz
     - 46.9 nV/rtHz
     - 56.0 nV/rtHz
   * - Kick check, p and tail
     - 1.99, 2.03
     - 1.99, 2.03

The kick check reads the same on both cells, so the bench measures the new
sizes. The new amplifier works over the whole window, but its inputs at
L = 0.15 um carry little gate area and its NMOS mirror is amplified by the
inputs' low gm for their current, so VBP's noise rose. The three sizings
tried on it are in the biasgen amplifier note, and the jitter row stays on
the pending list. doc/img/phase_noise.png was drawn from this run with the
plot step of ``make phase-noise`` (``python3 -m sbpll.plots phase-noise``).

6. Fingered tails
=================

The reworked ring splits each stage's pair into a base pair (9/0.3 um) on
its tail t<k> and three band fingers (2.7, 5.4 and 10.8 um), each on a tail
node of its own (t<k>_0 to t<k>_2) with its own tail device gated by vbn0
to vbn2. The base tail takes vbnr, the held tail copy, directly. The bench
read each stage as one pair on exactly one tail node, so on this ring it
stopped with "the stage driven by ... has outputs ... and tails ..." before
any run.

The bench now takes every node that both halves of a pair share as a tail
of that stage. A tail whose device takes the tail bias directly is the base
tail. Any other tail must be a band finger, whose device takes its gate
from the tail bias through an NMOS switch on a band port and is pulled to
vss from that bit's inverted line. A node needs both the switch and the
pull-down to count as switched. The bench stops on a tail without a device
to vss, on a stage with other than one base tail, and on a tail biased in
any other way. The tail bias comes from the first stage's unswitched tail
devices only, because the widest gate of the fingered stage is vbn2.

At the operating point the base tail and every finger whose band bit is
set carry current. Each of these tails of the first stage is held through
its own 1 ohm sense resistor at the 16 bias points, sensed by its own
.noise analysis and kicked in a run of its own, so band 7 takes four tail
kick runs. A finger whose bit is clear has its tail device's gate at vss
and carries no current. Its tail is left free, neither held, sensed nor
kicked, and the leakage noise of its pair devices is still read at the
outputs. Every finger's tail device is a stage device in any band, never a
bias device, so its noise is not counted on vbnr.

The run below is ``signoff sim signoff/sbpll.toml jitter --corner ss`` on
commit eb2c13b, with the extracted ring of ``make netlists layout extract``
and the other cells as schematics. It ran to its end in 469 CPU s, 74 s in
its longest run, and chose band 4, so the base tail t1 and the finger t1_2
were live. The figures of the old ring come from section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (jitter, ss, extracted ring)
     - Old ring (51cbd07)
     - Reworked (eb2c13b)
   * - Band, VCTRL at 700 MHz
     - 7, 0.607 V
     - 4, 0.682 V
   * - Ring (stages and tail bias)
     - 4.30 ps
     - 9.42 ps
   * - Pumps
     - 2.43 ps
     - 2.58 ps
   * - Bias on VBP
     - 22.98 ps
     - 28.80 ps
   * - PFD and divider, d2s and outbuf, reference
     -
     - 0.05, 0.02 and 0.40 ps
   * - Total
     - 23.51 ps
     - 30.41 ps
   * - VBP noise at 1 MHz
     - 56.0 nV/rtHz
     - 54.8 nV/rtHz
   * - Ring free-running at 1 MHz
     -
     - -94.4 dBc/Hz
   * - Kick check, p and tails
     - 1.99, 2.03
     - 2.00, 2.04 (t1), 2.03 (t1_2)

Both live tails swing by 0.114 V about 0.364 V, and their ISFs per charge
agree within 1%, with 89 fF on t1 and 109 fF on t1_2. The normalised ISF
reads an rms of 0.163 on the p output and 0.014 and 0.017 on the two tails.

The ring part doubled, but not through its stages. Split from the run's own
files, the stages' devices read -100.8 dBc/Hz at 1 MHz (tail devices 37%,
pair 31%, loads 32%, white noise 73% of it). The held tail copy puts
22.4 nV/rtHz at 1 MHz on vbnr, and the tail bias gain of 1059 MHz/V turns
it into -95.5 dBc/Hz. The copy's tail MRN gives 60% of that noise, nearly
all flicker, and the mirror MRA, MRD and MRM gives 34%. The total of
30.41 ps misses the 15 ps limit, and the bias on VBP is still its largest
part. The ring's budget of 11 ps from section 2 is met at 9.42 ps.

The first run of the fix (commit 768fca9, same command) set the live tails
after the outputs' noise analyses of each bias point, so those analyses saw
the tails of the point before, and at the first point the tails at 0 V. It
gave 30.46 ps in all and 9.57 ps from the ring, with the stages at
-100.3 dBc/Hz, and the pair's p-side devices gave 20% of the stages' noise
in flicker against under 1% from the n-side. The tails are now set ahead of
every analysis of the point (commit eb2c13b), and the two sides agree
within 1%.

7. Settled gains from VBP
=========================

The bench reads the ring's gains from VBP and from the tail bias in a run
of five windows: none, +20 uA and -20 uA into VBP, then +20 uA and -20 uA
into vbnr. Each gain is the change of frequency over the change of the
node's mean voltage between the two signs. The ring's tails follow VBP
through the held tail copy, whose amplifier lags a step by a few ns (model
kvbp settling note, section 2), and the noise that the gains carry lies at
10 kHz to 12.5 MHz, where the settled gain applies. The windows were 12 ns
long and were read from 4 ns after each step.

The gain run of the bench's own run below (ss, band 5, VCTRL 0.724 V,
commit 4728d79) was repeated in scratch folders with 24 ns and 40 ns
windows and read over later spans. Its results are given in the following
table.

.. table:: Gains at ss, band 5, extracted ring, by window and span read after each step

   ==============  ==============  ==============  ==============
   Window          Read span       kvbp (MHz/V)    ktail (MHz/V)
   ==============  ==============  ==============  ==============
   12 ns (bench)   4 to 12 ns      -1808.2         1874.4
   12 ns (bench)   8 to 12 ns      -1909.7         1925.4
   24 ns           12 to 24 ns     -2009.8         2030.2
   24 ns           16 to 24 ns     -2019.6         2043.7
   40 ns           20 to 40 ns     -2029.3         2054.2
   40 ns           30 to 40 ns     -2031.5         2056.4
   ==============  ==============  ==============  ==============

The bench's reading was 11% under the settled gain from VBP and 9% under
the settled gain from the tail bias. The windows are now 24 ns long and
read from 12 ns after each step, which comes within 1.1% of the 40 ns
windows' last 10 ns. The gain run takes 120 ns in place of 60 ns (16 s of
CPU at ss). A unit test feeds the reader a ring that follows each step by a
quarter at once and by the rest with a 3 ns lag, and checks both gains
within 2%. The old windows read that ring 8.7% low.

8. Job count and slots
======================

Every ngspice run of the bench starts through the project's start routine,
which in CI holds each run past the first until a slot file of
SBPLL_SLOTS is free. Outside CI no count held the bench. Its own decks ran
three at once, and the fit and the operating-point search, which it takes
from the model and loop benches, could keep up to four going by their own
defaults. The
bench now takes one job count from SBPLL_JITTER_JOBS (1 to 3, 3 when
unset) and sets the loop bench's slots to it. Its own decks then run
through those slots, and the fit gets the same count. Unit tests check the
count's range, that seven runs never keep more than two going at a count
of two, and that three decks with an empty slot folder run one after the
other. In the run of section 10, with SBPLL_JITTER_JOBS = 2, a sample of
the running processes every 6 s never found more than two of the bench's
runs.

9. VBP pole
===========

The bench once printed vbp_pole = 2.4e-46 at ss. That figure was the VBP
pole mapped to one reference period, exp(-1 / (fref tau)), with vbuf's time
constant tau of 381 ps against the 40 ns period, and it is zero for every
purpose. The bench has printed the time constant itself (vbp_tau_ps,
377 ps in the runs below) since its kicks were placed on the ring's own
crossings (jitter kick timing note, section 3). A unit test pins this. The
pole of 381 ps leaves every loop shaping of the bench within 1e-12 of the
pole-free shaping, and a pole of 10 ns, the longest tail of the held tail
copy, moves the ring's shaped jitter by under 0.1%.

10. Figures with the settled gains
==================================

Both runs are ``signoff sim signoff/sbpll.toml jitter --corner ss`` on the
extracted ring with the other cells as schematics. The first ran on a copy
of commit 4728d79 with one slot file in SBPLL_SLOTS. The second ran on
commit f478365 with SBPLL_JITTER_JOBS = 2. Their figures are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (jitter, ss, extracted ring)
     - 4728d79
     - f478365
   * - Band, VCTRL, ring at lock point
     - 5, 0.724 V, 703.5 MHz
     - 5, 0.724 V, 703.5 MHz
   * - Gain from VBP
     - -1808.2 MHz/V
     - -2009.8 MHz/V
   * - Gain from the tail bias
     - 1874.3 MHz/V
     - 2030.2 MHz/V
   * - VBP noise at 1 MHz
     - 53.67 nV/rtHz
     - 53.67 nV/rtHz
   * - Ring (stages and tail bias)
     - 12.65 ps
     - 13.58 ps
   * - Pumps
     - 2.61 ps
     - 2.61 ps
   * - Bias on VBP
     - 28.15 ps
     - 31.29 ps
   * - Total
     - 30.97 ps
     - 34.21 ps
   * - CPU time (longest run)
     - 465 s (59 s)
     - 472 s (53 s)

The settled gains raise the bias part by the ratio of the gains from VBP,
and the ring part through its tail bias, while the noise and the loop's
gains are unchanged. The total of 30.97 ps before the change lies below the
36.63 ps of the reworked ring's sign-off run on a016617, which came before
the fit read the settled gain and vbuf was widened to 0.66 of a ring stage.

The bias part is now judged by its own row, bias_jitter, at most 8 ps at
ss, the project's own budget for the bias on VBP. It reads
31.29 ps, so VBP's noise must fall to about 14 nV/rtHz at today's gain from
VBP, since the bias part scales with it.
