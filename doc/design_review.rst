=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed before design work by reading it against the specification and the locked limits, with hand arithmetic and a linear sampled loop model. Nothing was simulated in that review. The findings, their fixes and the test or run that covers each are listed in the following table. The last column says whether that test or run exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR-1
     - A watchdog that flags a lost reference after two divider edges with no reference edge trips during band search at N = 16 (fb near 34 MHz), on a 6% fast residual and on any late-to-early change of phase error in lock, so cold start and relock never finish.
     - high
     - The divider-domain watchdog is dropped. A lost reference is found by the width of DN, sampled 2 ns after the fb edge in lockdet, and only while arm is high.
     - lockdet stopped-reference case in the pfd bench. Logic and model cases (N = 16 search from band 4, +6% residual, 10,000 locked cycles with 20 ps of edge noise, a real dropout) come with the logic.
     - Yes, see Section 5.
   * - DR-2
     - With the watchdog, DN stays on for a whole 40 ns reference period before the pumps are cut, which moves VCTRL by about 19 mV and makes relock take 2.0 to 2.3 us.
     - high
     - hold drops the PFD enable through a kit gate in the analog top, so C1 sees at most 2 ns of DN. Leakage into C1 is budgeted below 2 nA at 125 C.
     - The pfd bench's stopped-reference case, model relock at N = 16, 22 and 28 with the DN pulse and droop, and a loop run that stops the reference in lock.
     - pfd bench and model relock: yes, see Section 5. The loop run that stops the reference in lock: no.
   * - DR-3
     - After a 5 us gap the count window that was open closes on a wrong count and div_rst removes edges, so lock drops, a band search starts and relock takes 8 to 10 us.
     - high
     - Lock falls with hold but no search starts. The count window and the out-of-window counter restart on the realignment edge, loss rules are masked until lock rises again, and a search runs only after 64 cycles without lock.
     - cocotb relock case with a 5 us gap at N = 16, 22 and 28 from three points of the count window, and the model's relock row.
     - Yes, see Section 5.
   * - DR-4
     - x = 0.01, y = 0.67 and C1 = 23 pF give fref/16 by the continuous formulas but fref/12.2 at N = 28 in the sampled loop, on the fref/12 limit.
     - high
     - The loop is sized from the sampled L(z): x = 0.0067, y = 0.55, C1 = 23 pF, CB held within +-30% across the bands.
     - x, y, CB and C1 measured at tt with the sampled a and b that they give (Section 2). The model bench's bandwidth and peaking rows over every N, band and corner come with the model.
     - Yes, see Section 5.
   * - DR-5
     - A 330 to 880 MHz tt range shrinks to about 370 to 580 MHz for band 7 at ss, so the band_high row fails, and band 0's floor rises at ff.
     - high
     - Each end of the range is sized at its own corner: band 7 at least 770 MHz at ss, band 0 at most 360 MHz at ff. The divider's first cell toggles at 1.3 times band 7's top.
     - The tuning bench at tt, ss and ff, the divider bench at each corner, and the shortest ring bench at the slow-cold and fast-hot crossings.
     - Yes, see Section 5 and the crossings note.
   * - DR-6
     - After band search the ring can be 9% off with an arbitrary divider phase, and with zeta 1.42 at N = 16 acquisition took 61 to 94 cycles, so cold start reached 9.2 to 9.7 us.
     - medium
     - The divider is realigned as preset falls, the search uses 16-cycle counts and one neighbour count, and a 256-cycle timeout restarts the search.
     - Model cold starts at N = 16, 22 and 28 with targets between band centres, both residual signs, at every corner.
     - Yes, see Section 5.
   * - DR-7
     - The benches and faults of the first plan needed 35 to 44 minutes of CI wall time on 8 cores.
     - medium
     - About 175 core-minutes for the benches, and every fault reruns a short bench only.
     - CI prints the wall time of every signoff run.
     - Yes, in CI.

2. Second review
================

A second reading of the plan and the specification gave the cases below. Each was checked by the shortest run that shows it, or, where its part is not built yet, its rule was written into the part's description and the case put on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R2-1
     - C1 returned to vss while the ring's frequency follows VDD - VCTRL, so 50 mV of supply ripple moves the frequency by about 6% and the phase by nanoseconds.
     - high
     - C1 is connected between VCTRL and vdd in lpf, so VDD - VCTRL holds under ripple.
     - Bench supply, a 50 mV step with VCTRL held on C1, beside the same core held by a capacitor to vss. Bench ripple_run (``make ripple``, outside CI) runs the whole transistor loop in lock with 50 mV peak-to-peak of 1 MHz on the supply. At tt the loop lost lock under it (phase error -1.21 to +1.98 ns), because the ring's open-loop VBP mirror still passes the supply (ripple note).
     - Step: yes, see Section 5. Ripple: yes, outside CI, and the loop loses lock (pending).
   * - R2-2
     - Nothing lowers arm, so after a loss of lock a new search that leaves the ring 8% fast trips hold on the first fb edge and keeps the loop in false holdover.
     - high
     - arm falls on loss of lock, on restart and before every search. It stays high from hold until relock, and the 64-cycle timer runs on through repeated holds.
     - cocotb cases for both sequences.
     - Yes, see Section 5.
   * - R2-3
     - Cold start at N = 16 with CB 30% low and a target near the bottom of band 0 at ff needs about 190 cycles of acquisition, 11.4 us in all.
     - high
     - The cold-start row reports the worst of N = 16 and N = 28 at each corner.
     - Model cold start at both divide ratios.
     - Yes, see Section 5.
   * - R2-4
     - The duty monitor's trip rows were measured on nominal devices, while 12 mV of comparator offset already breaks the 44 to 46% window.
     - medium
     - A fixed-seed mismatch run of the comparators and ladder alone gives the trip points with each sample's offset.
     - Bench dutymon_offset with its own rows under 10 mismatch samples at each corner.
     - Yes, see Section 5.
   * - R2-5
     - An 8-bit FERR wraps, so a ring 25% fast at N = 16 reads 0x00 and +200 reads as -56.
     - medium
     - FERR saturates at -128 and +127, as the register table states.
     - Logic tests at +25% and -25% frequency error.
     - Yes, see Section 5.

3. Review of the first transistor loop
======================================

The first transistor loop was reviewed by reading its netlists, benches, measurement code and waveforms, with DC sweeps of the bias and pumps at the slow and fast corners and the sampled loop evaluated at the measured gains. The findings, the changes made for each and the test or run that covers each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - L-1
     - At the measured gains (a = 0.18, b = 0.017 at tt, N = 28) the sampled loop peaks by 2.3 dB, because the ring's gain from VBP alone is about a third of its gain from VCTRL.
     - high
     - The ring's tails take their current from a mirror of the load at VBP inside the ring, so a kick on VBP moves the ring along its own tuning curve. y is sized at the lowest lock points and C1 is halved to hold b.
     - Model bench rows bandwidth_high, bandwidth_low and peaking, fitted from the blocks at every corner. Loopgain bench.
     - Yes
   * - L-2
     - The full cp2 kick (about 0.22 V) takes VBP past the point where the ring stops, so the loop locks by stalling the ring, and with the reference 3 ns early it falls into a nine-cycle limit cycle.
     - high
     - As L-1, with the bands placed between the replica's floor and the stop less the kick and 0.1 V, and d2s rebuilt from two differential pairs so that it toggles far above the lock point.
     - Kick bench (row kick_margin) at every corner for every band, d2s_range rows, and the loop bench with both step signs (rows loop_kick_margin, lock_typical, lock_corners).
     - Yes
   * - L-3
     - cp2's UP turns a device on while DN turns one off, so VBP jumps by 50 to 60 mV each cycle at zero phase error.
     - high
     - Each of cp2's four switches has its own matched inverter, so each pair makes before it breaks. Dummy switches were tried and made the charge worse (11.1 fC against 2.5 fC).
     - pfd bench row cp2_charge over VCTRL and bands 0, 4 and 7. Loop bench row vbp_ripple.
     - Yes
   * - L-4
     - UP passes two mirrors and DN one in cp1, so the mismatch runs from -6.5% to +15.6% over VCTRL and the static offset moves by up to 50 ps.
     - medium
     - Every cp1 mirror is cascoded, and the dump node is held by a unity-gain keeper from VCTRL.
     - pfd bench row static_offset, swept over VCTRL in bands 0 and 7 and at band 4.
     - Yes
   * - L-5
     - The replica amplifier's tail starves at the top of the window, the start-up turns back on at ff and cold, and at ss the replica sits 83 mV off in band 7.
     - high
     - The amplifier's tail is mirrored from VBN, its output drives a PFET into a diode-connected tail unit that makes VBN, and start-up is sensed from the replica's current. The replica no longer carries band fingers.
     - biasgen_dc bench rows replica_error and vbp_error at every corner. biasgen_startup bench.
     - Yes
   * - L-6
     - The duty row was met with d2s driven from ideal complementary ramps, and the duty monitor from a B-source.
     - high
     - The duty bench drives d2s and outbuf from biasgen, vbuf and the ring at each corner's 400 and 700 MHz points, found inside the deck, with 20 mismatch samples. The duty monitor is fed from outbuf through d2s.
     - duty, dutymon and dutymon_offset benches.
     - Yes
   * - L-7
     - The lock run tests one step sign, prints power without lock and never checks its first error or its edge count.
     - high
     - Both signs run as separate named runs and the later lock cycle is reported. Power is printed only for a locked run, over whole periods after lock. A run fails unless each reference period holds one fb edge and its first error fits the step. The late sign must show the step within 0.3 ns. The early sign must lie between 0 and the step plus 0.3 ns, because UP pulls the fb edge in before the first comparison, and both signs share one alignment run, so the late check catches a wrong alignment edge.
     - Loop bench and the unit tests of its search, column map, edge count, power window and lock checks.
     - Yes
   * - L-8
     - settle_ns is measured against the run's own final VBN, so a bias stuck at zero current passes.
     - medium
     - The final VBN is judged against the DC value of the same bias at the preset VCTRL, and d2s clock edges are counted at the end of the run.
     - biasgen_startup rows bias_dc_value and bias_clock_running.
     - Yes
   * - L-9
     - The divider is tested at a frequency taken from an old tuning run, without junction perimeters, and from one release phase of rst.
     - medium
     - The divider bench first measures band 7's top at the same corner and runs at 1.3 times it, and sweeps rst's release over 12 phases of a 700 MHz period. The divider's devices already carried pd and ps.
     - divider rows divider_test_frequency and divider_release.
     - Yes
   * - L-10
     - The lock run takes 33 CPU minutes at ff alone and 38 in CI, and it did not finish within 60 minutes on another machine.
     - high
     - A secant operating-point search (5 runs against 20), an alignment run that stops at the first fb edge, a 10 ns release, and 42 fewer finger devices in biasgen. The two signs run as two processes, each run's CPU is printed, and ff takes the specification's two-run arrangement.
     - Loop bench row loop_run_cpu (at most 1800 s a run).
     - Yes

The smaller points were handled as follows. pump_en, div_rst and clear reach the core through kit buffers. The tuning bench counts a point only where d2s toggles rail to rail, starts each point from rest, and fails on a hole. loop.py's search, column map, edge count, power window and no-lock path have unit tests, the pump test picks the worst band in both orders, and the dead-zone figure counts only missing gain. The ring's loads stay at L = 0.15 um, because pfet_01v8's threshold rises to about 0.9 V at L = 0.3 um and the ring then does not oscillate inside the window, so their flicker noise remains a risk for the jitter row.

4. Review of the revised loop plan
==================================

The revised loop plan (the ring's tails following VBP, new band placement, preset and gains) was reviewed apart from its design, against the specification alone. Concrete cases at the worst corner were worked with hand arithmetic and in a sampled loop, with two short operating-point runs on kit devices. The plan was then changed as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - P-1
     - With r = 0.23 no lock point keeps the kick 0.1 V inside the ring's stop at ss or at 400 MHz.
     - high
     - r = 1 by the VBP-following tails, the bands re-placed (base of 2.5 tail units with fingers of 0.75, 1.5 and 3), the preset moved to VDD/3, and d2s's stop raised.
     - Kick bench and tuning bench at every corner.
     - Yes
   * - P-2
     - Raising a through y breaks the kick margin while r = 0.23.
     - high
     - The kick acts on the ring's whole gain, so a = 0.25 needs about 0.08 V of kick.
     - Loopgain bench, kick bench, model bench.
     - Yes
   * - P-3
     - A smaller b does not settle faster with complex poles, so a = 0.18 with b = 0.010 first holds the window at cycle 34.
     - medium
     - y is sized at the lowest lock point of each corner and C1 is halved, so a stays above 0.22 where b is near 0.01.
     - Model bench (a and b over every band and N) and the loop bench.
     - Yes
   * - Q-1
     - At ff the kick margin falls below 0.1 V for N = 16, 17, 18, 24 and 25 (worst 0.039 V), and band 0 can't reach 360 MHz inside the window, because d2s stops near VBP = 0.94 V while the ring still runs.
     - high
     - d2s rebuilt so that it toggles rail to rail with VBP up to at least 1.27 V at every corner.
     - d2s_range rows at tt, ss and ff. Kick bench at ff.
     - Yes
   * - Q-2
     - Band 0 spans 0.81 of twice the bottom band step at tt, and band 1 meets the span rule at ff only by rounding.
     - medium
     - Base of 2.5 units with fingers of 0.75, 1.5 and 3 units, which cuts the bottom step from 0.39 to 0.23 of the centre.
     - Tuning bench at every corner.
     - Yes
   * - Q-3
     - With the lower lock points b falls to about 0.005 at N = 16, and cold start takes 11 to 12.7 us.
     - high
     - C1 halved to 11.5 pF, which doubles b.
     - Loopgain bench, and the model's cold-start row at every corner.
     - Yes
   * - Q-4
     - y was sized from lock points of 0.60 to 0.76 V, but the lowest lock points are 0.505 V at tt and 0.475 V at ss, where a falls to 0.23 and 0.18.
     - medium
     - y sized at the lowest lock point, about 0.30.
     - Loopgain and model benches at every corner.
     - Yes
   * - Q-5
     - A replica amplifier pair longer than 0.15 um has its common source above the supply at the top of the ss window.
     - low
     - The DC sweep of the rebuilt replica bias at ss keeps the error within 9 mV up to 1.0 V. The window top is taken from the biasgen DC bench.
     - biasgen_dc bench at every corner.
     - Yes
   * - Q-6
     - The VBP mirror inside the ring draws about twice the estimated current.
     - low
     - Accepted. The estimate is 13.0 mW at tt, inside the 23 mW budget.
     - Power rows of the loop bench at tt.
     - Yes

5. Runs
=======

The runs that cover the cases above, and their results, are given in the following table. Each is a bench of ``signoff/sbpll.toml``, run with ``signoff sim`` or by a sign-off run at the corners named. The DR rows above L-1 give the first transistor loop, before the core was rebuilt, on the schematic. The rows from L-1 on come from the sign-off run on commit 168b7b5, in which every bench simulates the extracted ring and the schematics of the other blocks, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Case
     - Bench
     - Result
   * - DR-1
     - pfd, lockdet part, tt ss ff
     - A stopped reference sets hold, early and late stay clear within ±150 ps and are set beyond ±350 ps, and hold never sets on a locked DN pulse (lockdet_wrong_flags = 0 at every corner). The controller's cases are not built.
   * - DR-2
     - pfd, tt ss ff
     - C1 sees 1.70, 1.85 and 1.26 ns (tt, ss, ff) of DN after the reference stops, within the 2 ns budget, since en now cuts UP and DN in the PFD's output stage. The model's relock is not built.
   * - DR-4
     - loopgain, tt
     - x = 0.0032, y = 0.58, C1 = 22.8 pF, R = 421 Ω, effective CB = 4.4 pF, a = 0.18 from VBP alone and b = 0.017. The first cut had a = 0.11 and b = 0.037, because the ring's gain from VBP alone is well below its gain from VCTRL and its gain from VCTRL is steep, so vbuf's 1/gm was doubled and x halved. The model's bandwidth and peaking rows are not built.
   * - DR-5
     - tuning, tt ss ff; divider, tt ss ff
     - Band 7 reaches 1312 MHz at ss and band 0 reaches 194 MHz at ff, with at least 94% overlap. Every N from 16 to 28 counts at 2.1, 1.75 and 2.6 GHz (tt, ss, ff), 1.3 times band 7's top at each corner.
   * - R2-1
     - supply, tt ss ff
     - A 50 mV supply step moves the frequency by 1.0 to 1.6% with C1 returned to vdd, against 15 to 18% with the same capacitor returned to vss.
   * - R2-4
     - dutymon_offset, 10 samples at tt ss ff
     - With each sample's comparator and ladder mismatch the trip points lie within 44.87 to 45.16% and 54.82 to 55.12%, a spread of about 0.07% rms.
   * - DR-1
     - logic, no corners
     - A search at N = 16 from band 4, a manual band 6% fast and 10,000 locked cycles with 20 ps rms of edge noise never set hold, and a 5 us dropout in lock sets it and relocks in 0.76 us. These runs use stand-in model parameters built from the architecture's tt figures, because the model's nominal fit is not committed yet. With the parameters that the model bench fitted at tt on the schematic, the same cases pass and the dropout relocks in 1.00 us.
   * - DR-3
     - logic, no corners
     - After 5 us without reference at N = 16, 22 and 28, stopped at points 0, 5 and 10 of the count window, the loop relocks in 0.72 to 0.80 us with the band unchanged and no search state entered (stand-in parameters), and in 0.96 to 1.04 us with the model bench's tt fit.
   * - R2-2
     - logic, no corners
     - A loss of lock lowers arm before the search and hold stays clear. Two holds 12 cycles apart keep arm high until relock, and repeated holds start a search 64 returned cycles after the first hold (stand-in parameters and the model bench's tt fit).
   * - R2-5
     - logic, no corners
     - FERR reads +51 and +127 at +5% and +25%, and -51 and -128 at -5% and -25%. The planted wrap of tests/faults/ferr_wraps.patch reads 0 at both ±25% points and fails both cases.
   * - P-3
     - loop, tt ss ff, kept bands
     - At the 5/14 tap ss band 3 locked at cycle 32. At 6/13 the kept bands locked by cycles 23, 27 and 29 at tt, ss and ff (note on lock in the kept bands).
   * - L-1, P-2, Q-4
     - model, tt ss ff
     - On the extracted ring a runs from 0.219 to 0.324 and b from 0.012 to 0.029 over every band and N in its window at tt, with fref/13.6 to fref/18.2 and 2.12 dB of peaking. ss gives fref/14.8 to fref/23.2 and 2.30 dB, ff fref/16.1 to fref/43.7 and 2.64 dB (pending). On the schematic ring the peaking was 1.74, 1.61 and 2.29 dB. The drawn ring puts 700 MHz low in band 7's window, where b is high, and the three tries against it are in the note on the loop on the extracted ring.
   * - L-2, P-1, Q-1
     - kick, tt ss ff; loop, tt
     - In the settling runs VBP peaks 0.26, 0.28 and 0.27 V below the stop point of its corner (tt, ss, ff), and both step signs lock at every corner. The kick bench's margin is given with the other block rows in the datasheet.
   * - L-3
     - pfd, tt ss ff; loop, tt
     - cp2 puts 2.0 and -9.1 fC on VBP per cycle at zero phase error at tt and ss, within the ±10 fC row, but spikes VBP by 38 to 42 mV at each reference edge. VBP moves by 88 to 170 mV over the ten-cycle check runs, over the project's 20 mV row (pending).
   * - L-4
     - pfd, tt ss ff
     - After cp1's reference was rebuilt from the ring's own finger widths and its keeper widened, the static offset is -33, 23 and -81 ps (tt, ss, ff), within the ±100 ps row.
   * - L-6
     - duty, 20 samples, tt ss ff; dutymon, tt ss ff
     - Duty from the extracted ring, d2s and outbuf lies within 49.6 to 51.6%, 50.0 to 52.3% and 49.1 to 51.6% (tt, ss, ff). The duty monitor fed from outbuf trips at 45.2 to 45.7% and 55.2 to 55.8%.
   * - L-7
     - loop, tt
     - With the reference's source edge placed ahead by its buffer's delay, the settling runs lock at cycles 21 and 22 (tt), 26 and 27 (ss) and 24 and 25 (ff), every check run shows N clock edges a period and a correction of the right sign, and the model differs from the settling runs by at most 13.2, 7.8 and 14.2% of the step.
   * - L-8
     - biasgen_startup, tt ss ff
     - VBN ends 0.22, 0.21 and 0.23% from the DC value of the same bias at the preset (tt, ss, ff), settling in 99, 126 and 88 ns, with 59.5, 55.5 and 74 clock edges in the last 100 ns.
   * - L-9
     - divider, tt ss ff
     - The divider counts every N at 1.3 times band 7's top of the same corner on the extracted ring (1368, 1160 and 1747 MHz at tt, ss and ff), and the first fb edge moves by 0.917 VCO periods over the release phases.
   * - L-10
     - loop, tt ss ff
     - A whole transistor lock run took about 2200 CPU seconds at tt on the schematic ring, so every corner takes the two-run arrangement, whose longest run took 686, 597 and 1150 CPU seconds (tt, ss, ff) on the extracted ring. The whole run is make loop-full, outside CI.
   * - Q-2
     - tuning, tt ss ff
     - The least overlap of adjacent bands on the extracted ring is 87.5, 76.8 and 84.0%, and every band covers its part of 400 to 700 MHz.
   * - Q-3
     - model, tt ff
     - Cold start takes 7.65, 7.45 and 7.01 us and relock 0.80, 0.88 and 0.76 us (tt, ss, ff) on the extracted ring, and no cold start sets cal_fail. On the schematic ring a cold start at ff at N = 16 to 18 set cal_fail.
   * - Q-6
     - loop, tt
     - The locked loop draws 16.65, 16.13 and 15.72 mW at 700 MHz in the transistor check runs (tt, ss, ff), against 11.86 mW at tt on the schematic ring, because 700 MHz now needs a lower VCTRL and more ring current.
   * - Ring loads (section 3)
     - jitter, ss
     - The ring's loads stay at L = 0.15 um. On the extracted ring the ring gives 4.4 ps of the 19.8 ps estimate at ss (-100.6 dBc/Hz at 1 MHz, free-running), and the flicker noise of biasgen's amplifier on VBP gives 19.3 ps, so the loads are not what misses the row (signoff sim on commit 97099ae, pending).
   * - Drawn ring
     - ringosc, tt ss ff (signoff/ring.toml)
     - drc, lvs and pex pass, and band 7 of the extracted ring reaches 1052, 892 and 1342 MHz, 0.77 to 0.79 of the schematic (commit 6da7298).

6. Review of the drawn-ring loop
================================

The design with the drawn ring was read as a whole, with DC sweeps of the bias and the extracted ring at the slow corner's hot and cold ends, a rerun of the whole transistor loop at tt and a mutated copy of the controller put through the logic bench. The findings, with the review of CI's time that followed the revised core plan (R3-5), are given in the following table with their fixes and the cases that cover them. The findings on the ring's tails, wiring and bands (S-3, S-4 and R3-2 to R3-4) belong to the ring's rework. The reworked ring is in the product (note on the reworked ring, sign-off run on commit a016617). Its bands are not re-based yet, so S-4 and the rows it affects stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - S-1
     - biasgen's amplifier was a PMOS pair at VCTRL on a PMOS tail, so the tail ran out of VSD as VCTRL rose. At ss, 1.71 V, -40 C the replica error reached 229 mV, and the starved tail's mirror gave most of VBP's noise.
     - high
     - A two-stage amplifier with no tail, its inputs at L = 0.15 um with sources at VDD and a second pseudo-differential stage that balances only when the first stage's drains are equal (biasgen amplifier note). The VBP noise at 1 MHz was not brought down and stays pending with three sizings recorded.
     - biasgen_dc rows replica_error and vbp_error over 0.45 V to VDD - 0.75 V and the own row biasgen_saturation (at least 0.1 V) at tt, ss and ff, biasgen_dc at the four crossings (crossings note), and the own rows vbp_noise_window (bias_noise bench, every corner) and vbp_noise_lock (jitter bench, ss), both pending.
     - Yes
   * - S-2
     - The start-up sensed node a, and at ss, 1.71 V, -40 C it held VBN near 0.715 V, so the replica stuck at 0.687 V and the bias settled in 341 ns against 320 ns.
     - high
     - The start-up senses VBN with a device of the ring tail's type and length against a copy of the replica load at VCTRL, trips near a quarter of the operating current and latches its release (biasgen start-up latch note). The sequencer's bias-ready bit does not gate it, because biasgen's ports were kept.
     - biasgen_startup rows bias_dc_value, bias_clock_running and bias_settling at tt, ss, ff and the crossings, and biasgen_dc's startup_off row, which counts a sense or latch still on inside the window.
     - Yes
   * - S-5
     - d2s took its tail from a poly resistor that does not track the ring, and its first stage had to cross an inverter threshold raised with the ring's common mode.
     - medium
     - d2s is biased from VBN through a tail of the ring tail's length, and its first stage is folded through mirrors so that its outputs swing rail to rail at any common mode (d2s VBN bias note). The runs showed d2s toggling up to the extracted ring's own stop in every band and corner, so the d2s_top rows are set by the ring and stay pending for its rework.
     - d2s_range rows d2s_top at tt, ss and ff, which print the ring's stop beside the converter's, d2s_range at the crossings, and the duty rows (20 mismatch samples at 400 and 700 MHz).
     - Yes
   * - S-6
     - model_error_pct compares the model with the settling runs, whose oscillator is a plane fitted over about 10 mV of VBP while the 3 ns step moves VBP by about 150 mV, so the agreement is partly built in.
     - high
     - The settling oscillator is a table of the ring's frequency in VBP measured at the corner from below the lock point towards the stop. The model and the settling runs are both compared with whole transistor runs of the first 12 cycles after the step, both signs, at every corner.
     - Loop bench rows model_agreement and fallback_agreement (at most 10%) at tt, ss and ff.
     - Yes
   * - S-7
     - The check runs accept any correction of the right sign, so a loop with cp2's kick lost passes, and they start up to 0.08 ns a cycle off lock.
     - high
     - The check runs start from a preset trimmed until fb drifts by less than 10 ps a cycle, and the correction must be at least half of what the model's a predicts for the runs' 0.4 ns gap. Power and VBP ripple come from a held run that starts in lock.
     - Loop bench rows loop_check_drift and vbp_ripple, and the bench's correction check, which fails the bench.
     - Yes
   * - S-8
     - The fb counter runs on while the reference is missing, and the first cycle after a 5 us gap adds the gap's edges modulo 32 to the search step, so the search keeps the wrong band (band 0 for band 1 at N = 22).
     - high
     - A step is restarted when one reference cycle counts more than 4 fb edges or when the fb domain's stall flag (16 fb edges with no change of a reference-domain Gray tick) is seen.
     - Logic bench cases search_dropout at N = 16, 22 and 28 and each of the four steps, search_gap_wraps_low, search_gap_short, search_live_fastest_fb and search_live_slowest_fb, and the 80-cycle search checked in every cold start.
     - Yes
   * - S-9
     - A DIV write after the search has started leaves it running on counts taken at the old ratio (band 3 kept for band 0 at N = 16).
     - high
     - An accepted DIV write outside RESET restarts the sequence. The rule is in the datasheet's control section.
     - Logic bench cases divide_write_search_step0 to step3 and divide_write_in_lock, and the planted bug tests/faults/div_write_no_restart.patch.
     - Yes
   * - S-10
     - cal_fail is set on good locks, and a copy with cal_fail forced high, restart tied low and the sticky flags never cleared passes every case of the bench.
     - high
     - cal_fail is set only when the kept band does not lock within the 256-cycle acquisition, and cleared when lock rises. Cases for restart, cal_fail, the sticky flags and STATUS over the port.
     - Logic bench cases cold_start at N = 16, 22 and 28 on the nominal fit and the tt, ss and ff fits, calibration_out_of_reach, restart_in each of the seven states, sticky_lock_lost, sticky_ref_lost, duty_flags and status_over_port.
     - Yes

   * - R3-1
     - A PMOS input at VCTRL has at most 0.75 V of VSG at the window's top, below pfet_01v8's threshold at L = 0.3 um, so the L = 0.5 um pair stopped near VCTRL 0.73 V at ss.
     - high
     - The inputs are L = 0.15 um devices with no tail in series, and biasgen_dc runs to VDD - 0.75 V and prints the least saturation margin of the amplifier's devices at both ends of the window.
     - biasgen_dc own row biasgen_saturation at tt, ss and ff, and biasgen_dc at slow-cold and the other crossings (crossings note).
     - Yes
   * - S-3
     - The ring's tails follow an open PFET copy of the load at VSD = VDD - vbnr, so a 50 mV supply step moves the frequency by 2.7% at tt and 3.4% at ff.
     - high
     - The copy's drain is held at VBP by a tail-less amplifier on vbnr (held tail copy note). It gave 1.28, 0.97 and 1.73% at tt, ss and ff on the schematic, and 1.27, 0.75 and 2.20% on the extracted reworked ring, with r = 1.002 to 1.005, so ff still misses 2%.
     - supply bench row supply_step (pending) at tt, ss and ff, and the kick bench's own row ring_vbp_share (at least 0.9) at tt, ss and ff.
     - Partly
   * - R3-2
     - A PFET cascode cannot hold the tail copy at the load's VSD, because the tail gate sits above VBP.
     - high
     - The regulating loop of S-3, opened at MRN's gate in scratch decks, has at least 61 degrees of phase margin over bands 0 and 7 and VCTRL 0.45 to 0.75 V at tt, ss, ff and ss, 1.71 V, -40 C (held tail copy note), and the kick and loop benches run it in the product ring at every corner.
     - kick bench row ring_vbp_share, kick_margin and loop_kick_margin at tt, ss and ff, supply_step (pending).
     - Yes
   * - S-4
     - The bands were placed on a schematic without wiring, which the drawn ring runs 0.77 to 0.79 times as fast, so 700 MHz falls low in band 7 and band 7 reaches only 534 MHz at slow-cold.
     - high
     - The ring's schematic now carries the drawn wiring as wire loads, generated by make wireloads from the extracted drawing, and its band 7 top at ss is within 0.1% of the extracted ring's. The model's fit now reads the ring's gain from VBP after the held tail copy settles, and vbuf is 0.66 of a ring stage, so bandwidth_high and bandwidth_low are met at tt, ss and ff and peaking at tt and ff, with 2.20 dB left at ss at the replica floor (model kvbp settling note). The bands are not re-based.
     - tuning bench with ``signoff sim --schematic`` against the extracted ring at ss (capacitance budget note), tuning rows, bandwidth_high and bandwidth_low at tt, ss and ff, peaking (pending at ss), and cross_slow_cold_range (pending).
     - Partly
   * - R3-4
     - Device capacitance dominates each stage node, so scaling the unit does not restore the speed.
     - high
     - The budget of current against node capacitance is in the capacitance budget note. The stage's pair is a 9/0.3 um base with fingers on their own tails, which reached 844 MHz in band 7 at slow-cold on the schematic and reaches 1424 MHz at ss on the extracted ring, where the ring draws 6.09 mW at 700 MHz at tt (tuning bench, sign-off run on commit a016617).
     - ringosc rows of the drawn ring, tuning rows band7_top_slow and band0_bottom_fast at ss and ff (sign-off run on commit a016617), and the tuning bench at the crossings (crossings note).
     - Yes
   * - R3-3
     - The +-10% and +-20% hold of a and b does not give 1.6 dB around the first targets, so the gain box must be judged at its corners.
     - high
     - The model bench judges every band's and N's gain box at its four corners, with own rows on peaking (1.6 dB), bandwidth (fref/25 to fref/14), the latest lock cycle (25) and the hold of a and b. In L(z) the plan's own centre (a = 0.275, b = 0.014) locks by cycle 27 to 28 at its worst corner (model gain box note). With the settled gain from VBP the hold of a and b is met at every corner and the lock cycle row prints a figure at every corner (34, 40 and 32 at tt, ss and ff), while the box's peaking, bandwidth and lock rows stay pending (model kvbp settling note).
     - model bench rows model_a_hold and model_b_hold at tt, ss and ff, and model_box_lock, model_box_peaking, model_box_bandwidth_high and model_box_bandwidth_low (pending) at tt, ss and ff.
     - Yes
   * - R3-5
     - CI spent 540 core-minutes in its rows, against the 300 that keep it under 60 minutes on 8 cores, and the benches that run several decks at once held the cores at a load of 15.
     - medium
     - The duty monitor's mismatch rows read a DC bench with the same seeds in place of ten clocked sweeps a corner. signoff's jobs and the slots for further decks together stay within the cores, and CI prints each bench's job time.
     - CI's log and the CI time note.
     - Yes
   * - B-1
     - A longer mirror breaks its own pole rule, and its white noise stays.
     - high
     - The tailed first stage on a branch runs its mirror at 12/2 um, with the mirror pole at 181 and 58 MHz at tt and slow-cold against crossovers of 30.6 and 11.8 MHz (biasgen amplifier note, section 7). It is not in the product.
     - biasgen_loop bench on branch h21-amp (975a655), bias_noise at tt, ss and ff on that branch.
     - No
   * - B-2
     - Tail-less inputs wide enough for the budget break the power row.
     - high
     - The branch's inputs are an 80/0.15 um pair on a PMOS tail at 1/32 of the replica current plus a floor, which brings VBP's worst noise to 39.2 to 42.7 nV/rtHz at tt, ss and ff. It is not in the product, because the replica loop keeps 32 to 33 degrees of phase margin at slow-cold.
     - bias_noise and biasgen_dc at tt, ss and ff on branch h21-amp (68bbb32); vbp_noise_lock and vbp_noise_window (pending).
     - No
   * - B-3
     - Longer tails on VBN put VBN's pole inside the replica loop.
     - high
     - The tails on VBN keep their length. The bias noise bench now prints each VBN source's gain to VBP (1.83 from VBN at the ss lock point, 1.22 of it through vbuf and the rest through cp2), and a vbuf with wider loads lowered that gain but pulled VBP 65 mV off VCTRL (bias noise breakdown note).
     - bias_noise bench breakdown at tt, ss and ff (sign-off rows vbp_noise_window, pending), biasgen_dc vbp_error.
     - Partly
   * - B-4
     - 20 nV/rtHz was sized at the former gain from VBP, which the ring's rework raises.
     - medium
     - The bias part of the jitter estimate is a row of the project's own, bias_jitter, at most 8 ps at ss, and the jitter bench reads the ring's gain from VBP 12 to 24 ns after each step, once the held tail copy has settled (jitter estimate note).
     - jitter bench rows jitter and bias_jitter at ss (pending, 31.3 ps of bias jitter on f478365), tests/test_jitter.py.
     - Yes
   * - B-5
     - A tail current that is a share of the replica's starves the inputs at the window's top.
     - high
     - The branch's tail has a floor through a resistor and a diode, which holds the inputs' current at the top at tt and ff but fades at slow-cold, where the tail leaves saturation by 3 mV at the window's top. It is not in the product.
     - biasgen_loop and biasgen_dc on branch h21-amp (68bbb32).
     - No

The runs that cover the controller's cases are given in the following table. Each ran the logic bench (``python3 -m sbpll.logicbench logic``, no corners, model figures) on commit 24db757, on that commit's controller or on a scratch copy of it named in the row. The loop bench's runs for S-6 and S-7 are in the datasheet's lock section and the loop fallback note (bench loop at tt, ss and ff on commit fa94203, extracted ring). Every row they feed was met at every corner, with the model within 10.7, 10.4 and 14.4% of the whole runs and the settling runs within 4.5, 4.1 and 4.7%. With cp2's kick cut in a scratch copy the check now fails, with a correction of 0.010 ns against at least 0.047 ns at tt, where the check before it passed the same copy. For S-1, S-2 and R3-1, biasgen_dc gave replica errors of 1.05, 1.03 and 1.25 mV at tt, ss and ff and 0.33 mV at slow-cold over 0.45 V to VDD - 0.75 V, with the least saturation margin at 0.162, 0.141 and 0.192 V and 0.228 V at slow-cold, and biasgen_startup settled in 92, 135 and 82 ns and 126 ns at slow-cold (schematic biasgen, extracted ring, commits ef29356 and 52653e4 at tt, ss and ff, 7d762ad at the crossings, biasgen amplifier note and crossings note). At fast_hot_low the margin is 0.068 V, and VBP's noise at 1 MHz is 56.0 nV/rtHz at the lock point at ss (jitter bench, commit 51cbd07), both on the pending list. For S-5, d2s_range on commits bd5c778 and 7d762ad stopped the converter at the extracted ring's own stop at tt, ss and every crossing, and the duty bench gave 49.26 to 51.79%, 49.90 to 52.28% and 48.94 to 52.48% over 20 mismatch samples at tt, ss and ff (d2s VBN bias note). For R3-5, ``.ci/run`` on a fresh clone of commit bc9b9d2 took 2612 s on 8 cores, with 217 core-minutes of jobs in the rows and faults, and printed each bench's job time (CI time note).

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Case
     - Run
     - Result
   * - S-8
     - logic, commit 24db757
     - Every gap case keeps the band of the undisturbed search (band 0, 1 and 3 at N = 16, 22 and 28, band 7 on the clean fb 10% below the reference) and locks with cal_fail clear. The search takes exactly 80 cycles with a clean fb at 83.9 and 7 MHz.
   * - S-8
     - logic, controller of commit 7f1691c
     - search_dropout fails at N = 16 step 3, N = 22 step 2 and N = 28 steps 1 and 2, and both direct gap cases keep band 5 for band 7. A copy without the stall flag fails search_gap_wraps_low alone, and one without the count limit fails search_gap_short alone.
   * - S-9
     - logic, commit 24db757 and the planted bug
     - After a DIV write in any step the search runs 80 cycles and keeps band 0, the band of a search at N = 16. With the planted bug the five DIV write cases fail, and with the controller of commit 7f1691c they fail too.
   * - S-10
     - logic, commit 24db757 and a scratch mutation
     - All 64 cases pass. cal_fail is clear after every cold start (N = 16, 22 and 28 on four fits) and set after the 256-cycle acquisition of the out-of-reach target, where it stays while the search runs again. The copy with cal_fail forced high, restart tied low and lock_lost and ref_lost never cleared fails 39 cases.
