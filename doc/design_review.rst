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
     - lockdet case: see Section 3. Logic cases: yes, on stand-in model parameters until the nominal fit exists (Section 3).
   * - DR-2
     - With the watchdog, DN stays on for a whole 40 ns reference period before the pumps are cut, which moves VCTRL by about 19 mV and makes relock take 2.0 to 2.3 us.
     - high
     - hold drops the PFD enable through a kit gate in the analog top, so C1 sees at most 2 ns of DN. Leakage into C1 is budgeted below 2 nA at 125 C.
     - The pfd bench's stopped-reference case, model relock at N = 16, 22 and 28 with the DN pulse and droop, and a loop run that stops the reference in lock.
     - pfd bench: yes, see Section 3. Model relock and the loop run: no, pending.
   * - DR-3
     - After a 5 us gap the count window that was open closes on a wrong count and div_rst removes edges, so lock drops, a band search starts and relock takes 8 to 10 us.
     - high
     - Lock falls with hold but no search starts. The count window and the out-of-window counter restart on the realignment edge, loss rules are masked until lock rises again, and a search runs only after 64 cycles without lock.
     - cocotb relock case with a 5 us gap at N = 16, 22 and 28 from three points of the count window, and the model's relock row.
     - cocotb cases: yes, on stand-in model parameters (Section 3). The model's relock row: no, pending.
   * - DR-4
     - x = 0.01, y = 0.67 and C1 = 23 pF give fref/16 by the continuous formulas but fref/12.2 at N = 28 in the sampled loop, on the fref/12 limit.
     - high
     - The loop is sized from the sampled L(z): x = 0.0067, y = 0.55, C1 = 23 pF, CB held within +-30% across the bands.
     - x, y, CB and C1 measured at tt with the sampled a and b that they give (Section 2). The model bench's bandwidth and peaking rows over every N, band and corner come with the model.
     - Measurement: see Section 2. Model rows: no, pending.
   * - DR-5
     - A 330 to 880 MHz tt range shrinks to about 370 to 580 MHz for band 7 at ss, so the band_high row fails, and band 0's floor rises at ff.
     - high
     - Each end of the range is sized at its own corner: band 7 at least 770 MHz at ss, band 0 at most 360 MHz at ff. The divider's first cell toggles at 1.3 times band 7's top.
     - The tuning bench at tt, ss and ff, the divider bench at each corner, and the shortest ring bench at the slow-cold and fast-hot crossings.
     - Tuning and divider: yes, see Section 3. Crossings: no, pending.
   * - DR-6
     - After band search the ring can be 9% off with an arbitrary divider phase, and with zeta 1.42 at N = 16 acquisition took 61 to 94 cycles, so cold start reached 9.2 to 9.7 us.
     - medium
     - The divider is realigned as preset falls, the search uses 16-cycle counts and one neighbour count, and a 256-cycle timeout restarts the search.
     - Model cold starts at N = 16, 22 and 28 with targets between band centres, both residual signs, at every corner.
     - No, pending with the model.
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
     - Bench supply, a 50 mV step with VCTRL held on C1, beside the same core held by a capacitor to vss. The ripple bench on the locked loop is not built.
     - Step: yes, see Section 3. Ripple: no, pending.
   * - R2-2
     - Nothing lowers arm, so after a loss of lock a new search that leaves the ring 8% fast trips hold on the first fb edge and keeps the loop in false holdover.
     - high
     - arm falls on loss of lock, on restart and before every search. It stays high from hold until relock, and the 64-cycle timer runs on through repeated holds.
     - cocotb cases for both sequences.
     - Yes, on stand-in model parameters (Section 3).
   * - R2-3
     - Cold start at N = 16 with CB 30% low and a target near the bottom of band 0 at ff needs about 190 cycles of acquisition, 11.4 us in all.
     - high
     - The cold-start row reports the worst of N = 16 and N = 28 at each corner.
     - Model cold start at both divide ratios.
     - No, the model is not built. The case is pending.
   * - R2-4
     - The duty monitor's trip rows were measured on nominal devices, while 12 mV of comparator offset already breaks the 44 to 46% window.
     - medium
     - A fixed-seed mismatch run of the comparators and ladder alone gives the trip points with each sample's offset.
     - Bench dutymon_offset with its own rows under 10 mismatch samples at each corner.
     - Yes, see Section 3.
   * - R2-5
     - An 8-bit FERR wraps, so a ring 25% fast at N = 16 reads 0x00 and +200 reads as -56.
     - medium
     - FERR saturates at -128 and +127, as the register table states.
     - Logic tests at +25% and -25% frequency error.
     - Yes, see Section 3.

3. Runs
=======

The runs that cover the cases above, and their results on the schematic, are given in the following table. Each is a bench of ``signoff/sbpll.toml`` run with ``signoff sim`` at the corners named.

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
