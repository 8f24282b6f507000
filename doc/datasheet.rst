==========================
sbpll self-biased ring PLL
==========================

1. Design
=========

sbpll multiplies a 25 MHz reference by N = 16 to 28 to clock the sampling of a data converter at 400 to 700 MHz. It runs from 1.8 V ±5% over -40 to 125 °C on SKY130. The loop follows Maneatis' self-biased technique (J. Maneatis, "Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"). The replica-feedback bias generator sets VBN so that a half-buffer replica swings down to VCTRL, and the VCTRL buffer gives VBP with a 1/gm output resistance. The first charge pump integrates on C1, and the second drives the 1/gm node, which takes the place of the filter resistor. Every current in the loop is a fixed fraction of the ring stage current ID, so the damping and the bandwidth-to-reference ratio follow from C1, the buffer capacitance CB and the pump ratios x and y.

C1 (23 pF of MIM) is returned to vdd. The ring's symmetric PMOS loads see VDD - VCTRL, so a capacitor to vdd holds the ring's speed when the supply moves.

A three-bit band code switches binary-weighted fingers (1, 2 and 4 units over a base of 4) in the ring, the replica, the VCTRL buffer and both pumps. Fingers are switched at their gates only, so no switch lies in the signal path, and x and y hold in every band.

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
     - Replica-feedback bias generator with start-up
     - vdd vss vctrl vbn band0 band1 band2
   * - vbuf
     - Half-buffer replica with a diode-connected load, output VBP
     - vdd vss vctrl vbn vbp band0 band1 band2
   * - ring
     - Four differential stages with symmetric loads
     - vdd vss vbn vbp band0 band1 band2 outp outn
   * - d2s
     - Differential-to-single-ended converter with matched edges
     - vdd vss inp inn out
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

3. Control
==========

The controller ``sbpll_ctrl`` is not built yet. It will follow the sequence of the plan, with two rules that a second review added:

* arm falls on loss of lock, on a restart and before every band search. It stays high from hold until relock, and the 64-cycle relock timer runs on through repeated holds, so a search that leaves the ring fast can't trap the loop in false holdover.
* FERR saturates at -128 and +127, so a large frequency error never wraps to a small one or to the wrong sign.

The planned registers are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Addr
     - Name
     - Fields
   * - 0
     - CTRL
     - enable, manual_band, restart, duty_en
   * - 1
     - DIV
     - n (16 to 28; other values are refused and leave the ratio unchanged)
   * - 2
     - BAND
     - band override, read back as the band in use
   * - 3
     - STATUS
     - lock, lock_lost (sticky), ref_lost (sticky), cal_fail, state
   * - 4
     - FERR
     - signed divider-edge count error over 1024 reference cycles, saturating at -128 and +127
   * - 5
     - DUTY
     - duty_lo, duty_hi (sticky)

4. Loop parameters
==================

The loopgain bench measures the pump currents, C1 and the 1/gm of vbuf at the operating point of 700 MHz, N = 28, and the oscillator's gain from VCTRL and from VBP alone. Its results at tt on the schematic are given in the following table, beside the plan's targets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - Measured (loopgain, tt)
     - Plan
   * - Band at 700 MHz, VCTRL
     - 4, 0.759 V
     -
   * - ID, one ring stage
     - 883 µA
     -
   * - x = ICP1 / ID
     - 0.0032
     - 0.0067
   * - y = ICP2 / ID
     - 0.58
     - 0.55
   * - C1
     - 22.8 pF
     - 23 pF
   * - R = 1/gm of vbuf
     - 421 Ω
     -
   * - Oscillator gain from VCTRL
     - -2460 MHz/V
     -
   * - Proportional gain a, from VBP alone
     - 0.18
     - 0.275
   * - Integral gain b
     - 0.017
     - 0.016
   * - Effective CB, from b = x N CB / C1
     - 4.4 pF
     - 2 pF

The plan's a = y/2 assumes that the ring's frequency moves with VBP as it does with VCTRL. VBN does not follow a kick on VBP, so the gain from VBP alone is about a third of the gain from VCTRL here, and vbuf is drawn at half a ring stage to double its 1/gm. The oscillator gain is steep, so x is half the plan's for the same b. A 3 ns step drives VBP up by about 0.2 V for 3 ns, which stalls the ring for most of the pulse, so the first reference cycle of a lock run removes more of the step than a linear loop would.

5. Results
==========

Every figure below comes from the schematic with estimated wire loads, from the bench named, through ``signoff sim signoff/sbpll.toml BENCH`` unless the table says otherwise. The rows of the specification are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Lowest frequency of band 0
     - ≤ 400 MHz
     - 191
     - 289
     - 194
     - tuning
   * - Highest frequency of band 7
     - ≥ 700 MHz
     - 1574
     - 1312
     - 1952
     - tuning
   * - Least overlap of adjacent bands
     - ≥ 10%
     - 94.2
     - 94.6
     - 95.2
     - tuning
   * - Lock cycle from a 3 ns step (loop script with signoff's header)
     - ≤ 30
     - 8
     - 2
     - 18
     - loop
   * - Power of the locked loop (loop script)
     - ≤ 28 mW
     - 13.7
     - 13.1
     - 13.3
     - loop
   * - Duty cycle, 20 mismatch samples, 400 and 700 MHz
     - 47 to 53%
     - 48.7 to 50.3
     - 49.0 to 51.6
     - 49.0 to 50.1
     - duty
   * - Duty monitor low trip, rising and falling sweep
     - 44 to 46%
     - 45.16, 44.83
     - 45.25, 44.85
     - 45.11, 44.84
     - dutymon
   * - Duty monitor high trip, rising and falling sweep
     - 54 to 56%
     - 55.17, 54.89
     - 55.19, 54.84
     - 55.14, 54.92
     - dutymon

The block figures that the plan budgets are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Figure
     - Budget
     - tt
     - ss
     - ff
     - Bench
   * - Bias settling from the supply's 90% point
     - ≤ 320 ns
     - 162
     - 304
     - 100
     - biasgen_startup
   * - Frequency shift, 50 mV supply step, VCTRL on C1
     - ≤ 2%
     - 1.23
     - 1.02
     - 1.55
     - supply
   * - Ring, biasgen and vbuf power at 700 MHz
     - 8, 4 mW
     - 6.6, 2.6
     - 6.4, 2.5
     - 5.9, 2.4
     - tuning
   * - Divider miscounts, N = 16 to 28, at 1.3 times band 7's top
     - 0
     - 0 at 2.1 GHz
     - 0 at 1.75 GHz
     - 0 at 2.6 GHz
     - divider
   * - DN seen by C1 after the reference stops
     - ≤ 2 ns
     - 1.70
     - 1.85
     - 1.26
     - pfd
   * - Static phase offset of the PFD and cp1
     - ±100 ps
     - 85
     - 120
     - 44
     - pfd
   * - x over bands 0, 4, 7 and the usable VCTRL
     - 0.0027 to 0.0037
     - 0.0029 to 0.0040
     - 0.0029 to 0.0041
     - 0.0030 to 0.0038
     - pump
   * - y over bands 0, 4, 7 and the usable VCTRL
     - 0.47 to 0.63
     - 0.52 to 0.56
     - 0.54 to 0.56
     - 0.56 to 0.57
     - pump
   * - Power of both pumps, band 7
     - ≤ 3 mW
     - 4.1
     - 4.0
     - 5.3
     - pump
   * - Power of d2s and outbuf at 700 MHz
     - ≤ 5 mW
     - 2.2
     - 1.9 to 2.0
     - 2.6 to 2.7
     - duty
   * - Duty monitor trips under 10 mismatch samples
     - 44 to 46, 54 to 56%
     - 44.88 to 45.11, 54.86 to 55.12
     - 44.91 to 45.16, 54.82 to 55.10
     - 44.87 to 45.09, 54.87 to 55.12
     - dutymon_offset

The lock run of the whole transistor loop takes 20 CPU minutes at tt and 33 at ff when run alone, and 24 and 38 minutes in CI beside the other benches, so the ff run is over the 30 minutes a corner after which the specification asks for two runs. The two-run arrangement was tried at tt with a behavioural oscillator and divider and took 18.5 minutes against 19.4, because the pumps, bias, PFD, lock detector and output path carry most of the cost, so it is not used. The item stays on the pending list.

.. figure:: img/tuning.png

   Tuning curves of every band at tt, ss and ff (schematic, bench tuning).

.. figure:: img/lock_tt.png

   Lock from a 3 ns step at tt, N = 28, 700 MHz (schematic, bench loop).

6. Open items
=============

The rows on the model, the jitter estimate, the controller and its flow, the stretch rows and the parts not built yet stand on the sign-off pending list with their reasons. Every design failure met so far has its own design note.
