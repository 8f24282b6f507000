==========================
sbpll self-biased ring PLL
==========================

1. Design
=========

sbpll multiplies a 25 MHz reference by N = 16 to 28 to clock the sampling of a data converter at 400 to 700 MHz. It runs from 1.8 V ±5% over -40 to 125 °C on SKY130. The loop follows Maneatis' self-biased technique (J. Maneatis, "Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"). The replica-feedback bias generator sets VBN so that a half-buffer replica swings down to VCTRL, and the VCTRL buffer gives VBP with a 1/gm output resistance. The first charge pump integrates on C1, and the second drives the 1/gm node, which takes the place of the filter resistor. Every current in the loop is a fixed fraction of the ring stage current ID, so the damping and the bandwidth-to-reference ratio follow from C1, the buffer capacitance CB and the pump ratios x and y.

The ring's tails take their current from VBP inside the ring. A PFET copy of two load units (MRP), gated by VBP, feeds an NFET of two tail units (MRN) whose gate, vbnr, drives every tail of the four stages. A small tail-less amplifier on vbnr (MRA, MRB, MRD, MRM) holds MRP's drain at VBP, so the copy runs at the loads' own VSD and follows a supply step as the loads do. The ring's current is then the replica's current at VBP, so a kick from the second pump moves the ring along its own tuning curve (r = 1.002 to 1.005, kick bench), and the proportional gain acts on the ring's whole gain from VCTRL. With the tails on VBN, a kick on VBP alone moved the frequency by only 0.38 of the same step on VCTRL. biasgen, vbuf and both pumps keep VBN. Each stage's source-coupled pair is a 9/0.3 um base with band fingers of 2.7, 5.4 and 10.8 um, each on its own tail finger, so a finger that is off carries no current (capacitance budget note). vbuf is 0.66 of a ring stage, which keeps cp2's kick, and with it the bandwidth, inside fref/12 on the faster ring (model kvbp settling note).

C1 (14.4 pF, five MIM units) is returned to vdd. The ring's symmetric PMOS loads see VDD - VCTRL, so a capacitor to vdd holds the ring's speed when the supply moves. While preset is high, C1 is held at the tap at 6/13 of VDD of a res_high_po divider (0.80 V at tt under biasgen's load), so that the bands that the search keeps at N = 28 lock high in their VCTRL windows, where cp2's kick is strongest against the integral path (note on lock in the kept bands). The band fingers of cp2 take VCTRL through transmission gates whose PFETs have L = 0.5 um, so an idle finger does not leak into C1 at 125 °C.

A three-bit band code switches fingers of 0.75, 1.5 and 3 units over a base of 2.5 units in the ring, vbuf and both pumps, so that the step between adjacent band centres is at most about a quarter of the centre frequency. The replica in biasgen has a fixed 4 units, because it sets the current density of one unit whatever the band. Fingers are switched at their gates only, so no switch lies in the signal path, and x and y hold in every band.

2. Blocks and ports
===================

The leaf cells are xschem schematics, and the analog top is the hand-written SPICE subcircuit ``sbpll_core``. The cells and their ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Cell
     - Function
     - Ports
   * - pfd
     - Tri-state PFD of kit flip-flops with a delayed reset, held in reset while en is low
     - vdd vss ref fb en up upb dn dnb
   * - lockdet
     - Early and late flags around the lock window, and the hold latch for a missing reference
     - vdd vss ref fb up dn arm clear early late hold
   * - cp1
     - Integrating pump, x·ID steered between C1 and a dump node held at VCTRL by a symmetric-load replica
     - vdd vss up upb dn dnb vbn vctrl out band0 band1 band2
   * - cp2
     - Proportional pump with symmetric loads, y·ID into the 1/gm node VBP
     - vdd vss up upb dn dnb vbn vctrl out band0 band1 band2
   * - lpf
     - C1 from VCTRL to vdd, and the preset switch to a res_high_po divider tap
     - vdd vss vctrl preset
   * - biasgen
     - Replica-feedback bias generator, two-stage tail-less amplifier, latched start-up sensing VBN
     - vdd vss vctrl vbn band0 band1 band2
   * - vbuf
     - Half-buffer replica with a diode-connected load, 0.66 of a ring stage, output VBP
     - vdd vss vctrl vbn vbp band0 band1 band2
   * - ring
     - Four differential stages with symmetric loads, fingered pairs, tail copy held at VBP
     - vdd vss vbn vbp band0 band1 band2 outp outn
   * - d2s
     - Differential-to-single-ended converter with matched edges, tail biased from VBN through an RC filter, folded first stage
     - vdd vss vbn inp inn out
   * - outbuf
     - Output buffer into the converter's clock pin (200 fF)
     - vdd vss in out
   * - divider
     - Four TSPC 2/3 cells, N = 16 + P, first fb edge N cycles after rst falls
     - vdd vss clk p0 p1 p2 p3 rst fb
   * - dutymon
     - RC averager, res_high_po ladder at 45% and 55% of VDD, two comparators
     - vdd vss clk en duty_lo duty_hi

The pump polarity follows the ring: a lower VCTRL or VBP makes the ring faster, so UP sinks current from a pump's output and DN sources it.

2.1 Drawn ring
--------------

The ring is the one drawn block. The Magic script ``layout/ring.tcl`` (``make layout``) draws one stage with its band fingers, places it four times with the crossed pair from the last stage back to the first, and puts the band switches below stage 1. Input pairs and loads are common-centroid, every row has a dummy at each end and its own tap ring, and every port is labelled on metal in the top cell. The cell measures 137.2 by 95.9 um. ``signoff/ring.toml`` signs it off as a block of kind analog, and every bench of ``signoff/sbpll.toml`` simulates its extracted netlist (capacitance only) in place of the schematic. The extracted wiring loads each stage node with 58.7 to 72.7 fF, which the schematic carries as wire loads, so the schematic's band 7 top at ss lies within 3.6% of the extracted ring's. Magic writes every finger and end dummy as a device, so ``make extract`` merges the parallel fingers of that netlist into multiplied devices and drops the dummies (``sbpll/fingers.py``), which leaves every waveform the same and runs the ring alone twice as fast (ring layout note). The figures of the drawn ring's own configuration are given in the following table (sign-off run of ``signoff/ring.toml`` on commit a016617, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Highest frequency of band 7 (ringosc)
     - at least 700 MHz
     - 1659 MHz
     - 1426 MHz
     - 2096 MHz
   * - Band 7's top at the slow corner (own row)
     - at least 770 MHz
     -
     - 1426 MHz
     -
   * - Band 0's bottom at the fast corner (own row)
     - at most 360 MHz
     -
     -
     - 290 MHz
   * - drc, lvs, pex
     - pass
     - pass
     - pass
     - pass

.. figure:: img/ring_layout.png

   Figure 1. The drawn ring, plotted by ``layout/plot.py`` through ``make layout-plot``.

3. Control
==========

The controller ``sbpll_ctrl`` is synthesisable SystemVerilog clocked at the reference (``rtl/sbpll_ctrl.sv``). rst_n is asserted asynchronously and released on the second reference edge after it rises, so the register port takes its first access on the third edge. A small fb_clk domain holds a 5-bit Gray-coded divider-edge counter, which is synchronised into the reference domain by two flip-flops, so every edge count arrives two reference cycles late. The same domain watches a 3-bit Gray tick of the reference domain and raises a stall flag after 16 fb edges without a change of it. early, late, hold, duty_lo, duty_hi and the stall flag pass through two-flip-flop synchronisers. The counter's reset is released while div_rst holds the divider, so fb_clk is quiet at that moment.

3.1 Ports
---------

The ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Port
     - Dir
     - Function
   * - ref_clk, rst_n
     - in
     - Reference clock, asynchronous active-low reset
   * - fb_clk
     - in
     - Divider output, counted in its own domain
   * - early, late, hold, duty_lo, duty_hi
     - in
     - Flags of lockdet and dutymon, synchronised inside
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re
     - in
     - Register port on ref_clk, sampled on the rising edge
   * - reg_rdata[7:0]
     - out
     - Read data, registered on the edge that samples reg_re
   * - band[2:0], div_p[3:0]
     - out
     - Band code and divider code (div_p = N - 16)
   * - pump_en, preset, div_rst, arm, clear, duty_en
     - out
     - Analog controls, all from flip-flops
   * - lock
     - out
     - Lock indicator. It is gated by the raw hold input, because the reference domain stops with the reference.

3.2 Registers
-------------

The registers are given in the following table. Sticky bits are cleared by writing a one to them, and a written zero leaves them. A write of DIV outside 16 to 28, or of BAND above 7, is refused, sets STATUS.refused and leaves the old value. DIV may be written at any time. An accepted write in RESET takes effect before the search starts, and one in any other state restarts the sequence at the new ratio (section 3.3).

.. list-table::
   :header-rows: 1
   :widths: 8 12 60 20

   * - Addr
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 manual_band, 2 restart (write only, reads 0), 3 duty_en
     - 0x01
   * - 1
     - DIV
     - 4:0 n, 16 to 28
     - 28
   * - 2
     - BAND
     - 2:0 band override on write, band in use on read
     - 4
   * - 3
     - STATUS
     - 0 lock, 1 lock_lost (sticky), 2 ref_lost (sticky), 3 cal_fail (target out of reach), 4 refused (sticky), 7:5 state
     - 0x00
   * - 4
     - FERR
     - Divider edges over 1024 reference cycles less 1024, two's complement, saturating at -128 and +127
     - 0x00
   * - 5
     - DUTY
     - 0 duty_lo, 1 duty_hi (both sticky)
     - 0x00

3.3 Sequence
------------

After reset the sequencer holds the pumps off, preset and div_rst high and band 4 for 8 reference cycles while the bias settles. The band search then runs with VCTRL at the preset and the divider running. It is a binary search over three steps. Each step sets a trial band, waits 2 cycles and counts divider edges over the next 16 cycles, and keeps the trial bit when the count is below 16. A fourth count measures the neighbour of the last trial, so that both the band below the target and the band above it have a count, and the band whose count is nearer 16 is kept. Each step takes 20 cycles because the counts arrive two cycles late, so the search takes 80 cycles. div_rst is then held for 2 cycles, and preset falls, div_rst is released and pump_en rises on one edge, which starts the loop with the phase aligned.

The divider-edge counter runs on while the reference is missing, so the first count after a gap carries the gap's edges modulo 32. A search step is therefore restarted, with its trial band kept, when a reference cycle counts more than 4 edges, more than the fastest fb can give (band 7's top at ff over N = 16, 3.4 edges a cycle), or when the stall flag is seen, which catches a gap whose count wraps to 4 or fewer. With a live reference neither trips, because the tick changes between any two fb edges less than 8 reference cycles apart. The stall flag stays set while div_rst holds the divider, so a search that starts just after holdover restarts its first step once, which costs at most 4 cycles.

lock rises after 8 consecutive cycles in which neither early nor late was set, and arm rises with it. The first three cycles after a release are not counted, since the synchronisers still hold flags from before it. In lock, lock falls after 4 consecutive cycles out of the window, or when a 16-cycle count of divider edges differs from 16 by 2 or more. Either sets lock_lost, lowers arm and starts a new search. If lock has not risen 256 cycles after a release, the search runs again.

When hold is seen in lock, lock falls, ref_lost is set and the sequencer enters holdover with arm still high. Two cycles after the reference returns (the synchroniser's delay) div_rst is raised for 2 cycles, then released together with pump_en rising and a one-cycle clear pulse. The count window and the out-of-window counter restart on that edge. The window skips the two late counts before it, so it counts exactly the 16 cycles from the release. Both loss rules are masked until lock rises again. A relock timer starts at the first hold and runs on through repeated holds. If lock has not risen 64 reference cycles after the first hold, arm falls and a band search starts. Before the first lock arm is low, so hold can't be set, and a missing reference only stalls the sequence.

cal_fail means that the target is out of reach. It is set when the band kept by the search does not lock within the 256-cycle acquisition, and the search then runs again with cal_fail still set, so the loop keeps trying. It is cleared when lock rises, by an accepted DIV write and in RESET, so it is clear after every cold start that locks. The counts at the preset do not decide it, because each band tunes far wider than its preset point.

CTRL.restart and an accepted DIV write start a new search from every state but RESET, where the search follows the bias wait anyway. arm and pump_en fall and preset rises on the next edge, and the search runs at the register's ratio. A restart is not a loss of lock and leaves lock_lost as it was. A manual band (CTRL.manual_band) skips the counts and uses BAND. Clearing CTRL.enable returns the sequencer to its reset state.

The states and the controls they drive are given in the following table. The code is read in STATUS. Every state but RESET also leaves for SEARCH on a restart, and every state leaves for RESET when enable is cleared.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 10 8 40

   * - Code
     - State
     - pump_en
     - preset
     - div_rst
     - arm
     - Leaves for
   * - 0
     - RESET
     - 0
     - 1
     - 1
     - 0
     - SEARCH after 8 cycles
   * - 1
     - SEARCH
     - 0
     - 1
     - 0
     - 0
     - REALIGN after 4 counts (80 cycles)
   * - 2
     - REALIGN
     - 0
     - 1
     - 1
     - 0
     - ACQUIRE after 2 cycles
   * - 3
     - ACQUIRE
     - 1
     - 0
     - 0
     - 0
     - LOCKED, or SEARCH after 256 cycles
   * - 4
     - LOCKED
     - 1
     - 0
     - 0
     - 1
     - HOLD on hold, SEARCH on loss of lock
   * - 5
     - HOLD
     - 0
     - 0
     - 1
     - 1
     - RELOCK after 2 cycles, SEARCH when the relock timer ends
   * - 6
     - RELOCK
     - 1
     - 0
     - 0
     - 1
     - LOCKED, HOLD on hold, SEARCH when the relock timer ends

3.4 Verification
----------------

The reset test (bench ``reset``) holds rst_n low in Icarus, releases it and runs 400 reference cycles with every input known, and counts samples in which any output is X or Z. It gives unknown_outputs = 0 (``python3 -m sbpll.logicbench reset`` on commit 24db757). Verilator's lint with -Wall gives no warning, and Yosys (``read_slang``, ``synth -top sbpll_ctrl``) infers no latch and gives 990 generic cells with 198 flip-flops (``make rtl`` on commit 24db757). The flow bench (``python3 -m sbpll.flow``, ``make flow``) takes the controller through the stock OpenROAD flow for sky130hd and times the routed layout with extracted parasitics at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate. The kit's Liberty files stop at 100 C, so the slow corner is set there, in flow/config.mk. It gives 1049 cells in 12359 um\ :sup:`2`, no routing violation, and a least setup and hold slack of 8.95 ns (slow) and 0.118 ns (fast) with fb_clk at 83.9 MHz (``signoff sim signoff/sbpll.toml flow`` on commit 24db757).

The cocotb bench (bench ``logic``) runs the controller in Icarus and closes the loop around the sampled model. At each reference edge it reads the controls, advances the model by one reference period, and drives fb_clk edges at the times the model returns and early, late and hold as the lock detector would set them. A missing reference is a period in which ref_clk does not rise. The FERR, register, duty and direct search cases drive fb_clk from a clean bench clock in place of the model. Register writes and reads go through the register port, and the sticky flags, cal_fail and the state are read in STATUS over that port. Lock and relock times are measured as the architecture defines lock, to the later of the rising edge of lock and the first reference edge after which the phase error stays within ±0.25 ns. Cold start is timed from the release of rst_n and relock from the first returning reference edge. Every case also checks that arm and pump_en are low and preset is high in every search cycle.

The bench runs on the nominal fit (``tests/cases/model_nominal.json``, fitted at tt on the schematic ring), and its cold starts also on the model bench's fits at tt, ss and ff on the extracted ring (``tests/cases/model_fit_tt.json``, ``model_fit_ss.json`` and ``model_fit_ff.json``, written by ``python3 -m sbpll.modelbench --fit`` from ``signoff sim signoff/sbpll.toml model`` on commit 7f1691c). The cases and their results are given in the following table, from ``python3 -m sbpll.logicbench logic`` on commit 24db757 (model figures). All 64 cases pass.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Case
     - Checks
     - Result
   * - cold_start_n16, n22, n28
     - Lock within 10 us of reset, a search of exactly 80 cycles, cal_fail clear (nominal fit)
     - 8.73, 6.61, 5.21 us
   * - cold_start_n16, n22, n28 on the tt, ss and ff fits
     - The same on each corner's fit
     - 4.73 to 7.17 us, cal_fail clear in all nine
   * - relock_n16, n22, n28, each at window points 0, 5 and 10
     - After 5 us without reference, relock within 2 us, band unchanged, no search
     - 0.72, 0.76, 0.76 us at every point
   * - calibration_out_of_reach
     - Bands scaled so that band 7 tops out at 60% of 700 MHz: band 7 kept, pump_en raised, cal_fail clear until the 256-cycle acquisition runs out, then set, read in STATUS in the new search, and still set in the next acquisition
     - pass, 256 cycles
   * - search_dropout at N = 16, 22 and 28, steps 0 to 3
     - A 5 us gap in the middle of each search step: the band kept equals that of the undisturbed search, lock, cal_fail clear
     - pass, bands 0, 1 and 3
   * - search_gap_wraps_low, search_gap_short
     - Clean fb 10% below the reference (band 7 kept): a 145-cycle gap whose count wraps to 3 or 4, and a 12-cycle gap under the stall flag's count
     - pass, band 7 kept
   * - search_live_fastest_fb, search_live_slowest_fb
     - Clean fb at 83.9 MHz (band 7's top at ff over 16) and 7 MHz: no step restarted, a search of 80 cycles
     - pass
   * - divide_write_search_step0 to step3
     - DIV = 16 written in each step of a search at N = 28: a whole new search of 80 cycles, the band of an undisturbed search at N = 16, lock, cal_fail clear
     - pass, band 0
   * - divide_write_in_lock
     - DIV changed from 22 to 24 in lock: a new search, lock at N = 24, lock_lost and cal_fail clear
     - pass, 5.72 us
   * - restart_in_reset, search, realign, acquire, locked, hold, relock
     - CTRL.restart written in each state: in RESET the bias wait is unchanged, elsewhere the next state is SEARCH (read in STATUS too), arm low in the search, lock_lost clear, lock and cal_fail clear after it
     - pass, the search takes 80 cycles (82 after HOLD and RELOCK)
   * - sticky_lock_lost, sticky_ref_lost
     - A loss of lock (a 13% step of the oscillator) sets lock_lost and a dropout sets ref_lost. lock_lost survives a written zero, ref_lost survives a one written to lock_lost, and each clears on a written one
     - pass
   * - status_over_port
     - STATUS polled every cycle through a cold start and a dropout: states reset, search, realign, acquire, locked and then locked, hold, relock, locked, lock bit set only in LOCKED and equal to the lock output
     - pass
   * - search_n16_from_band4
     - Search at N = 16 starting in band 4, whose fb runs faster than the reference: hold never set, lock
     - pass, 8.73 us
   * - fast_residual_6pct
     - Manual band 6% fast at N = 22: hold never set, lock
     - pass, 3.93 us
   * - locked_edge_noise
     - 10,000 locked cycles with 20 ps rms of fb edge noise: hold never set, lock never falls
     - pass, largest error 91 ps
   * - reference_dropout
     - 5 us without reference in lock: hold set, lock low, ref_lost set, relock
     - pass, 0.76 us
   * - arm_loss_of_lock
     - A 13% step of the oscillator in lock: lock_lost set, ref_lost clear, arm low in every search cycle, hold never set, lock again
     - pass, 5.52 us
   * - arm_repeated_holds
     - Two 5 us gaps 12 cycles apart: arm high from the first hold to relock, no search
     - pass, 0.76 us
   * - arm_relock_timer
     - 5 us gaps 12 cycles apart until a search starts: search 64 returned cycles after the first hold, arm low in it
     - pass, 64 cycles
   * - ferr_plus_25pct, ferr_minus_25pct
     - FERR at ±5% and ±25% frequency error
     - +51 and +127, -51 and -128
   * - register_writes
     - DIV = 15, 29 and 255 and BAND = 8 refused and flagged, old values kept, and a new search after enable is cleared and set again
     - pass
   * - duty_flags
     - duty_lo and duty_hi pulses stick in DUTY and clear one at a time on a written one, and CTRL.duty_en drives duty_en
     - pass

The model bench calls ``logicbench.run_scenarios`` with its own fitted parameters. It runs cold starts at every N from 16 to 28 on the fitted curves, and at N = 16, 22 and 28 with the band curves scaled so that N f_ref lies 30% and 70% of the way (in log frequency) from one band centre to the next, which gives residuals of both signs, and one relock at each N. Each cold start there must also show an 80-cycle search and cal_fail clear, or the bench stops. On the controller of commit 24db757 the model bench (``signoff sim signoff/sbpll.toml model`` at tt, ss and ff, extracted ring) gave cold starts of 7.65, 7.45 and 7.01 us and relocks of 0.80, 0.88 and 0.76 us, as on the controller before it.

Two planted bugs aim at the logic bench. ``tests/faults/ferr_wraps.patch`` makes FERR wrap instead of saturating, and both FERR cases then read 0 at ±25%. ``tests/faults/div_write_no_restart.patch`` stops an accepted DIV write from restarting the sequence, and the five DIV write cases then fail (logic bench on a patched copy of commit 24db757).

4. Loop parameters
==================

The model bench measures every block at the corner (each band's tuning curve, the ring's gain from VBP alone, x, y, the 1/gm of vbuf, the VBP pole, C1, the PFD's reset and the divider's delay, each band's leakage into C1, and the VBP at which each band's ring and d2s stop), fits the sampled loop L(z) = a/(z-1) + b z/(z-1)^2 to them, and sweeps every band and divide ratio whose lock point lies in that band's VCTRL window. The window runs from the replica's floor (0.45 V) to the stop less the full kick and 0.1 V. The bench also works out the band that the controller's search keeps for each N from the fitted curves, and fails if its lock point leaves the window. The fit at each corner on the extracted ring (sign-off run of ``signoff/sbpll.toml`` on commit a016617) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - ss
     - ff
   * - x = ICP1 / ID, mean over the bands and grid
     - 0.00283
     - 0.00293
     - 0.00278
   * - y = ICP2 / ID, mean over the bands and grid
     - 0.309
     - 0.321
     - 0.303
   * - Window top, band 0 to band 7
     - 0.716 to 0.921 V
     - 0.715 to 0.919 V
     - 0.828 to 1.002 V
   * - Proportional gain a, in the windows
     - 0.212 to 0.344
     - 0.153 to 0.355
     - 0.220 to 0.309
   * - Integral gain b, in the windows
     - 0.0128 to 0.0269
     - 0.0088 to 0.0217
     - 0.0137 to 0.0250
   * - fref / bandwidth, in the windows
     - 12.6 to 20.0
     - 12.3 to 25.4
     - 14.1 to 18.5
   * - Greatest peaking
     - 1.56 dB
     - 2.20 dB
     - 1.81 dB

cp2 is drawn at yr = 0.35 of a ring stage, between the 0.30 that the review of the loop plan found for the lowest lock points and the 0.44 that gave a = 0.27 at the 700 MHz lock point at tt on the former ring. vbuf is 0.66 of a ring stage, which lowers its 1/gm. The held tail copy follows a step on VBP with a few ns of lag, and the model's fit reads the ring's gain from VBP after it has settled. a then rises from about 0.15 to 0.22 at the replica floor to 0.31 to 0.35 near the top of each band's window, so the bandwidth stays between fref/12.3 and fref/25.4 and the peaking is at most 1.56 and 1.81 dB at tt and ff, but 2.20 dB at ss in band 1 at N = 27 at the floor (VCTRL 0.452 V, a = 0.15), in the sign-off run of .ci/run on commit 4728d79. A larger C1 lowers that peaking but delays the lock, which the transistor loop already reaches at cycle 29 at ff (model kvbp settling note).

5. Results
==========

5.1 Specification rows
----------------------

Every figure of this section comes from the extracted ring and the schematics of the other blocks, except where a row names the model. The rows on cold start, relock, bandwidth and peaking come from the sampled model fitted at each corner to the blocks by the model bench, and the jitter is an estimate from simulated sensitivities and device noise. The sign-off verdict of each row is printed by ``signoff run signoff/sbpll.toml``, and the rows that are not met stand on the pending list with their reasons (section 6).

.. include:: results.rst

The supply-ripple row has no bench in CI (section 5.6). The table is written by ``make datasheet`` from the run's values.

5.2 Tuning
----------

The tuning bench starts the ring from rest at every point of VCTRL in every band and counts a band as running only where d2s toggles rail to rail. Figure 2 shows the curves of the extracted ring at the three corners.

.. figure:: img/tuning.png

   Figure 2. Tuning curves of every band at tt, ss and ff (extracted reworked ring, bench tuning, ``make tuning`` on commit 556bd43).

5.3 Lock
--------

The loop bench takes the specification's two-run arrangement at every corner, because whole 40-cycle transistor runs of both signs in every band that the search keeps would take over 30 minutes a corner: a 12-cycle run took 553 CPU seconds at ff in band 3 (bench loop, ``signoff sim`` on commit 23b982f), so the whole runs of both kept bands would take about 7400 CPU seconds there. A whole run took about 2400 CPU seconds at tt on the former extracted ring and about 640 at tt in band 5 on the reworked ring. The settling runs keep the pfd, lockdet, both pumps, lpf, biasgen and vbuf as transistors and replace the ring, d2s, outbuf and divider by a behavioural oscillator and divider fitted at the corner. The oscillator's frequency is a table in VBP, measured by oscillator runs of the ring, biasgen, vbuf and d2s from three steps below the lock point up towards the stop point, plus a table in VBN, and its fb leaves with the converter's and the divider's delays measured at the same corner. Both step signs also run on transistors alone for the first 12 cycles after the 3 ns step. The model is compared with these whole runs (model_agreement), and so are the settling runs (fallback_agreement, the project's own row of at most 10% of the step), so the settling runs' lock cycle stands on a checked oscillator.

The check runs then start the transistor loop from a preset trimmed until fb drifts by less than 10 ps a cycle with the pumps off, with the reference 0.2 ns late, 0.2 ns early and on the fb edge. Each fb period must hold N clock edges, and the late run must move later than the early run by at least half of what the model's a predicts for their 0.4 ns gap, so a loop that has lost its proportional kick fails. The late and early runs end after three reference edges, as only their first correction is read. The held run starts in lock, runs for 11 edges and gives the power and the VBP ripple over its last ten cycles. The reference's source edge is placed ahead by the delay of its kit buffer (0.19, 0.22 and 0.16 ns at tt, ss and ff), so that the step lands exactly at the PFD.

The bench runs in every band that the search can keep at N = 28, worked out from each band's count at lpf's own preset: bands 6 or 7 at tt and ss and 3 or 4 at ff. Each kept band runs its settling pair from its own lock point, and the kept band that runs slowest at the preset, which locks at the lowest VCTRL, also runs the whole and check runs. The figures of each kept band are given in the following table. tt and ss come from the bench loop, ``signoff sim`` at each corner on the work of commit 28079f2, with the whole and check runs in every kept band and check runs of 11 edges. ff comes from ``signoff sim`` on the work that became commit c5300d2, as CI runs it (whole and check runs in band 3 alone). All are on the extracted ring and the schematic of the rest. The sign-off run of .ci/run on a fresh clone of commit 4819fe8, which runs the whole and check runs in band 6 at tt and ss and in band 3 at ff, gave the same figures for those bands and the same lock cycles in the other kept bands. There the kick margin comes from the settling runs alone, 0.143 V in band 7 at tt and 0.182 V in band 7 at ss.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt band 6
     - tt band 7
     - ss band 6
     - ss band 7
     - ff band 3
     - ff band 4
   * - VCTRL at 700 MHz
     - 0.7812 V
     - 0.8014 V
     - 0.7576 V
     - 0.7826 V
     - 0.7926 V
     - 0.8472 V
   * - Lock cycle of the settling runs, late and early
     - 22, 23
     - 21, 22
     - 27, 23
     - 24, 23
     - 28, 29
     - 29, 29
   * - Model and settling runs against the whole runs, worse sign
     - 13.5, 5.8%
     - 14.4, 6.4%
     - 12.0, 3.0%
     - 12.5, 3.5%
     - 10.8, 6.3%
     - not run
   * - Check correction (least allowed)
     - 0.118 (0.061) ns
     - 0.119 (0.064) ns
     - 0.101 (0.058) ns
     - 0.112 (0.061) ns
     - 0.088 (0.047) ns
     - not run
   * - VBP ripple and power, held run
     - 19.55 mV, 11.23 mW
     - 19.15 mV, 10.79 mW
     - 20.49 mV, 10.69 mW
     - 22.52 mV, 10.25 mW
     - 20.86 mV, 12.07 mW
     - not run
   * - Kick margin
     - 0.154 V
     - 0.140 V
     - 0.164 V
     - 0.178 V
     - 0.162 V
     - 0.139 V

With cp2's kick cut in a scratch copy at tt, the check run's correction was 0.010 ns against the least allowed 0.047 ns, and the bench failed. The check of the earlier bench (commit 24db757) passed the same copy with a correction of 0.011 ns of the right sign (loop fallback note).

The whole transistor loop ran outside CI at tt (``make lock``, bench loop_full, extracted reworked ring, commit 556bd43), in band 5, which the search does not keep at N = 28; it has not yet been run in the kept bands at the 6/13 tap. It locked at cycle 19 with the reference late and 24 with it early after the 3 ns step, drew 11.68 mW once locked, and its VBP peaked 0.152 V below the stop point. The model fitted at tt followed it within 19.8% of the step. Figure 3 shows both runs.

.. figure:: img/lock_tt.png

   Figure 3. VBP and the phase error at the PFD after a 3 ns step of either sign, N = 28, 700 MHz, tt (extracted ring, bench loop_full, ``make lock``).

5.4 Jitter
----------

The jitter estimate integrates the phase noise of every source, shaped by the model fitted at ss, from 10 kHz to 12.5 MHz. On the reworked ring with vbuf at 0.66 of a stage (bench jitter at ss, extracted ring, sign-off run of .ci/run on commit 6b8b9bd) the ring gives 13.6 ps (-90.2 dBc/Hz at 1 MHz, free-running), the pumps 2.6 ps and the bias on VBP 31.1 ps, and the PFD, divider, d2s and outbuf well under 0.1 ps, for 34.0 ps in all against the 15 ps of the row and the 8 ps of the bias_jitter row. The bench reads the ring's gain from VBP 12 to 24 ns after each step, once the held tail copy has settled; the former 4 to 12 ns windows read it 11% low and gave 31.0 ps (commit 4728d79). On the former ring the same bench gave 23.5 ps (commit 51cbd07). VBP carries 53.3 nV/rtHz at 1 MHz there, against the project's 20, and the bias noise bench gives 62 to 68 nV/rtHz as the worst over the VCTRL window at tt, ss and ff. Most of it is the flicker noise of biasgen's amplifier mirror and of its replica tail, which the replica loop puts on VBN and vbuf copies onto VBP, and the reworked ring's higher gain from VBP turns it into more jitter. On commit eb2c13b the ring's part was 9.4 ps, most of it the held tail copy's noise on vbnr (jitter estimate note), and its rise to 14.9 ps with d2s's tail filter and vbuf's split loads was not broken down. Three sizings of the amplifier's mirror and inputs are recorded in the biasgen amplifier note, and none brought VBP below 48 nV/rtHz. Figure 4 shows the phase noise by source. The figure is an estimate from simulated sensitivities and device noise, not a simulated random jitter.

.. figure:: img/phase_noise.png

   Figure 4. Phase noise by source at ss (extracted reworked ring, bench jitter, ``make phase-noise`` on commit 556bd43).

5.5 Monitors
------------

FERR counts divider edges over 1024 reference cycles and reads the count less 1024, saturating at -128 and +127. The controller in Icarus, driven by the model's oscillator with its controls held, gave exactly that count at every point from -30% to +30% at N = 16 and 28, and saturates from 12.5% either side. Three points from the extracted ring and the transistor divider at tt, N = 28 (bench ferr, ``make ferr``, four reference cycles scaled to 1024), gave the figures in the following table. The sweep and the three points were run by ``make ferr`` on commit 29fe581 and recorded by commit b4cd721 (``doc/ferr_table.txt``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - VCTRL
     - True error
     - FERR from the scaled count
   * - 0.700 V
     - -9.09%
     - -93 or -92
   * - 0.660 V
     - +0.82%
     - 8 or 9
   * - 0.625 V
     - +9.42%
     - 96 or 97

.. figure:: img/ferr.png

   Figure 5. FERR against the true frequency error (model in Icarus at N = 16 and 28, extracted ring and divider at tt, ``make ferr``).

The duty monitor's trips were taken at tt, ss and ff on the nominal run and two mismatch samples a corner, sweeping the duty of clk_out from 40% to 60% and back at 400 MHz (bench dutymon, ``make dutymon-trips``, schematic dutymon, d2s and outbuf). The ranges are given in the following table, and every run, at 700 MHz too, is listed in ``doc/dutymon_trips.rst`` (the runs of ``make dutymon-trips`` on the deck and cells of commit c79f7c3, tabled by commit 0140d12). At 700 MHz six of the nine runs put a trip outside its limits, with the high trip up to 56.14% at tt and the low trip up to 46.10% at ff, because the averager's error grows with frequency. That miss stands on the pending list. The mismatch rows in CI read the DC bench ``dutymon_dc`` with ten samples a corner, which holds the ladder's and comparators' mismatch but not the averager's offset (duty monitor trip note).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Trip
     - tt
     - ss
     - ff
   * - duty_lo, both directions (44 to 46%)
     - 45.40 to 45.75%
     - 45.10 to 45.76%
     - 44.76 to 45.60%
   * - duty_hi, both directions (54 to 56%)
     - 55.17 to 55.97%
     - 55.13 to 55.74%
     - 55.16 to 55.63%

.. figure:: img/dutymon_trips.png

   Figure 6. Duty monitor flags against the duty of clk_out at tt, ss and ff, with the trips of every run (schematic, bench dutymon).

5.6 Stretch rows
----------------

The reference spur is worked out by the spur bench at each corner from the pumps' net charge per reference cycle at the loop's lock offset, the loop filter's impedance at 25 MHz and the oscillator gains from VCTRL and VBP, as narrowband FM with both paths added in magnitude. It is given in section 5.1. The supply-ripple bench runs the whole transistor loop in lock with 50 mV peak-to-peak of 1 MHz on the supply behind 1 ohm (bench ripple_run, ``make ripple``, outside CI). At tt the loop lost lock under the ripple, with the phase error at the PFD swinging from -1.21 to +1.98 ns, so the bench printed no ripple figure. Without ripple the TIE of clk_out over one microsecond was 13.9 ps peak-to-peak, most of it a slow creep of the start-up (ripple note). The ring's speed follows the supply through its open-loop VBP mirror, as the supply step row also shows.

5.7 Budgets
-----------

The budgets of the plan are set against the measured figures in the following table, all from the sign-off run of .ci/run on commit 6b8b9bd except the whole loop's power and the kick margin (sign-off run of .ci/run on a fresh clone of commit 4819fe8, with the preset tap at 6/13) and the duty monitor's trips (``make dutymon-trips``). The measured power of each block is taken at tt near 700 MHz from the bench named.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Budget
     - Measured
   * - Ring power, tt
     - 8 mW
     - 6.09 mW (tuning, band 5 at 700 MHz)
   * - biasgen and vbuf power, tt
     - 4 mW
     - 2.42 mW (tuning, near 700 MHz)
   * - Pump power, tt
     - 3 mW
     - 2.23 mW (pump, band 7)
   * - d2s and outbuf power, tt
     - 5 mW
     - 1.77 mW (duty)
   * - Divider power, tt
     - 2 mW
     - 0.16 mW (divider, at 1.3 times band 7's top)
   * - Whole loop power, tt, locked
     - 23 mW
     - 11.23 mW (loop, held check run in band 6 at VCTRL 0.781 V)
   * - Jitter, ring, ss
     - 11 ps
     - 13.6 ps (jitter)
   * - Jitter, pumps and bias, ss
     - 5 ps
     - 31.2 ps (jitter)
   * - Jitter, divider and PFD, ss
     - 3 ps
     - 0.05 ps (jitter)
   * - Jitter, d2s and outbuf, ss
     - 3 ps
     - 0.01 ps (jitter)
   * - Ring phase noise at 1 MHz, ss
     - -92 dBc/Hz
     - -90.2 dBc/Hz (jitter)
   * - Band 7 top at ss, band 0 bottom at ff
     - 770 MHz, 360 MHz
     - 1426 MHz, 290 MHz (tuning)
   * - Kick margin, every corner
     - 0.1 V
     - 0.19, 0.23, 0.16 V at tt, ss, ff (kick)
   * - Peaking over bands (model)
     - 1.6 dB
     - 1.56 to 2.20 dB (model)
   * - Bandwidth over bands and corners (model)
     - fref/18 to fref/14.5
     - fref/12.3 to fref/25.4 (model)
   * - Lock from a 3 ns step, either sign
     - cycle 23
     - cycle 24 to 29 (loop, settling runs)
   * - Cold start (model)
     - 7.0 us
     - 7.25 to 8.25 us (model)
   * - Relock (model)
     - 1.4 us
     - 0.72 to 0.84 us (model)
   * - Holdover DN pulse
     - 2 ns
     - 1.26 to 1.85 ns (pfd)
   * - Duty cycle, systematic and mismatch
     - ±2.5%
     - 48.47 to 51.74% (duty, 20 mismatch samples a corner)
   * - Duty monitor trip error
     - ±1%
     - 44.76 to 45.76% and 55.13 to 55.97% (dutymon trips)

6. Open items
=============

The peaking row at ss, the jitter estimate, the supply_step, vbp_ripple and d2s_top band 0 rows of the project's own, the model's gain-box rows, the duty monitor's trips at 700 MHz and the crossings of the corners stand on the sign-off pending list with their reasons. The proportional gain a rises from about 0.15 at the replica floor to about 0.35 near the top of each band's window, so the loop peaks by 2.20 dB at ss at the floor in the model, and the gain box's corners miss its rows. The jitter estimate (34.0 ps at ss) waits on the bias noise on VBP (53.3 nV/rtHz at 1 MHz), which the reworked ring's higher gain from VBP turns into more jitter, and the ring's own part (13.6 ps) is over its 11 ps budget. The supply step is 2.23% at ff against 2%. VBP moves by 20.75 mV at ss in the held check run, against the project's 20. The whole transistor loop, the supply-ripple bench and the frequency monitor's bench run outside CI as make targets. ``signoff run --release`` passes on the ring's configuration (commit 1c4b4f8) and was not run whole on sbpll's, which admits no open item. Every design failure met so far has its own design note.
