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

The PUMP polarity follows the ring: a lower VCTRL or VBP makes the ring faster, so UP sinks current from a pump's output and DN sources it.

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

RESULTS
