=============================
sbpll sampled loop model
=============================

1. Model
========

The model (``sbpll/model.py``) advances the loop one reference period at a time. Its state is VCTRL on C1, the kick v on VBP, the divider's count of VCO cycles, the tri-state PFD's two latches and the lock detector's flags. Inside a period the state is integrated in steps of 1 ns, or a quarter of the VBP pole while a pump runs or the kick decays, and events are taken in time order.

The ring runs at::

    f = f_band(VCTRL) + kvbp(VCTRL) v, held at zero where the kick stops it

where f_band is a monotone cubic through the band's measured points and kvbp is the frequency change per volt of VBP alone. While DN alone is on, cp1 and cp2 raise VCTRL and VBP, and while UP alone is on they lower them::

    C1 dVCTRL/dt = ±x ID(VCTRL) + I_leak
    tau_VBP dv/dt = -v ± y ID(VCTRL) R(VCTRL)

The divider gives an fb edge a fixed delay after each count of N cycles. The PFD latches UP on a reference edge and DN on an fb edge, and clears both one reset delay after the second, ignoring edges while it is in reset. A PFD held low by pump_en or hold carries no state. The lock detector samples UP (late) and DN (early) one reset delay plus 0.25 ns after their edges, and while arm is high a DN still on 2 ns after its fb edge sets hold, which cuts the pumps at once.

The controls of a period act just after its reference edge, so a PFD enabled on an edge does not see that edge. A released divider gives its first fb edge N VCO cycles and the divider delay after the release, and preset forces VCTRL to the preset tap.

The linear analysis takes the gains at the lock point of a band and N::

    a = |kvbp| y ID R / f        b = |dF/dVCTRL| x ID / (C1 f f_ref)        f = N f_ref
    L(z) = a/(z-1) - a p/(z-p) + b z/(z-1)^2,    p = exp(-1 / (f_ref tau_VBP))

The bandwidth is the -3 dB point of L/(1+L) on the unit circle, and the peaking is its largest gain. A loop with a closed-loop pole on or outside the unit circle raises an error.

2. Parameters
=============

The fit (``sbpll/fit.py``) measures the cells at the corner that signoff hands over, with the decks ``benches/fit_*.sp``. Its parameters and the deck that measures each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Parameter
     - Measured as
     - Deck
   * - f, ID per band and VCTRL
     - ring and d2s with VBN and VBP held at their DC values, f over whole half periods, ID as a quarter of the ring's supply current
     - oscillator
   * - kvbp per band and VCTRL
     - frequency change for VBP stepped by ±20 mV with VBN held
     - oscillator
   * - R per band and VCTRL
     - VBP's impedance at 1 MHz, with cp2 idle on it
     - bias
   * - x, y
     - half the swing between UP and DN of each pump's output current, outputs held at VCTRL and VBP, over ID, mean of every oscillating point
     - bias
   * - leakage
     - current into VCTRL with the pumps idle and preset low, the largest over bands and VCTRL
     - bias
   * - tau_VBP
     - VBP's impedance at 200 MHz against 1 MHz, one ring stage held at the ends of its swing, median over bands
     - pole
   * - C1
     - admittance of the filter at 1 MHz
     - c1
   * - PFD reset delay
     - fb edge to the end of UP, fb 1 ns after ref, pumps as load
     - pfd
   * - divider delay
     - first fb edge after a release 2.3 clock periods in, less N periods, N = 16 at 700 MHz
     - divider
   * - preset tap
     - VCTRL with preset high and biasgen as load
     - preset

The VCTRL grid has five points from 0.45 V to VDD - 0.75 V. A point whose ring gives fewer than two zero crossings in a window is left out, so a band's curve ends where it stops. The fit takes 3 to 4 CPU minutes a corner.

3. Results
==========

The figures below come from ``signoff sim signoff/sbpll.toml model --corner X`` on the schematic cells, fitted at each corner. The worst bandwidth and peaking are taken over every band and every N from 16 to 28 whose target lies on the band's measured curve. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Least f_ref / bandwidth
     - ≥ 12
     - 17.5
     - 17.4
     - 28.9 (stable points)
   * - Greatest f_ref / bandwidth
     - ≤ 30
     - 28.3
     - 21.4
     - 36.3 (stable points)
   * - Greatest peaking
     - ≤ 2 dB
     - 5.61 dB
     - 1.88 dB
     - 21.1 dB (stable points)
   * - a over the operating points
     -
     - 0.090 to 0.265
     - 0.191 to 0.279
     - -0.176 to 0.100
   * - b over the operating points
     -
     - 0.0088 to 0.0232
     - 0.0064 to 0.0163
     - 0.0104 to 0.0252
   * - Leakage into C1 at holdover, worst band
     -
     - 0.79 nA
     - 22.8 nA
     - 0.09 nA
   * - Operating points, unstable ones
     -
     - 101, 0
     - 104, 0
     - 95, 87
   * - CPU time of the bench
     -
     - 210 s
     - 197 s
     - 293 s

At ff the loop is unstable at 87 of the 95 operating points, because the ring's gain from VBP alone changes sign above VCTRL = 0.8 V, so the bench fails there and its figures hold for the stable points only. The CPU times were taken while other work kept the machine loaded about twice over. The cold-start and relock figures come from the controller's bench, which runs against this model and is not part of the model bench yet.

3.1 Gain box
------------

Every band and N that the rows read also gets a gain box. Its window runs in five points from the lock point for N f_ref down to 9% below it, and ends early where the band's fitted curve ends, because the search leaves the ring no slower than its band runs at the preset, which lies on that curve. The middle of the window gives the centre a and b, and the hold is the largest share by which a and b leave the centre over the window. The box holds a within ±10% and b within ±20% of the centre, and its four corners are judged in L(z) with the VBP pole for bandwidth, peaking and the lock after a 3 ns step, with lock defined as in the loop bench over 40 cycles. Steps of either sign give mirrored errors in L(z), so the cycle-by-cycle loop is run at the latest corner only, with y and x scaled to that corner's a and b at the lock point. Running it at every corner would take about 83 CPU seconds at tt (712 runs of 0.12 s), against 1.2 s for the whole box. The figures are given in the following table (``signoff sim signoff/sbpll.toml model --corner X``, extracted ring and the schematic of the rest, tt and ss on commit 270fff5, ff on f6f8ac6, with tt repeated on fde984b to the same figures). Two runs of the same corner differ by up to 5% in CPU time on the shared machine, which covers the difference from the bench before the box.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 15 15

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Latest lock cycle over the corners, L(z) (lock_cycle_latest)
     - ≤ 25
     - 32
     - 36
     - none, 21 corners unlocked after 40 cycles
   * - The same corner in the cycle-by-cycle loop, later sign (lock_cycle_latest_stepped)
     -
     - 32
     - 36
     -
   * - Greatest peaking at the corners (box_peaking_db)
     - ≤ 1.6 dB
     - 2.80 dB
     - 2.65 dB
     - 3.88 dB
   * - f_ref / bandwidth at the corners (box_ref_over_bw_min, box_ref_over_bw_max)
     - 14 to 25
     - 12.65 to 21.77
     - 13.30 to 24.78
     - 13.89 to 36.15
   * - Hold of a (a_hold_pct)
     - ≤ 10%
     - 10.08%
     - 7.55%
     - 42.11%
   * - Hold of b (b_hold_pct)
     - ≤ 20%
     - 13.36%
     - 9.44%
     - 24.71%
   * - Centre a at N = 28 (a_centre_bK)
     - 0.27 to 0.28
     - 0.234 to 0.241 (bands 3 to 7)
     - 0.182 to 0.216 (bands 4 to 7)
     - 0.182 to 0.254 (bands 1 to 7)
   * - Centre b at N = 28 (b_centre_bK)
     - ≤ 0.014
     - 0.0197 to 0.0275
     - 0.0148 to 0.0186
     - 0.0188 to 0.0253
   * - Boxes, windows ended early (box_clipped)
     -
     - 89, 0
     - 78, 0
     - 94, 5
   * - CPU time of the bench, on one core
     -
     - 280 and 277 s (266 and 280 s on b1b65f0)
     - 282 s
     - 311 and 321 s

4. Step response
================

At tt in band 4 with N = 28 the nominal fit locks at VCTRL = 0.761 V with a = 0.190 and b = 0.0173, which give f_ref / 20.3 and 2.12 dB of peaking. The review of the first transistor loop (L-2) records a transistor run at tt with the reference 3 ns ahead of the divider edge. Its first phase errors and the model's on the same step are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Phase error (ns)
     - cycle 1
     - cycle 2
     - cycle 3
   * - Transistor loop (review, tt, schematic)
     - 2.57
     - 2.09
     - 1.65
   * - Model (``step_response``, nominal fit)
     - 2.65
     - 2.19
     - 1.77

Later in that run each negative error stalls the ring under the DN kick, which the model does not reproduce (Section 5). No transistor run was made here for this comparison.

5. Limits of the model
======================

* x and y are single numbers, the mean over every band and oscillating VCTRL point, although the pump ratios move with VCTRL.
* kvbp is a small-signal slope, and the model stops the ring only where the straight line reaches zero frequency. A scratch run at tt on the schematic (band 4, VBN held at 0.834 V and VBP at 0.748 V, the lock point for 700 MHz) pulsed VBP for 1 ns by the full kick of 0.133 V. Raised, it delayed the ring by 0.066 cycles, and lowered, it advanced it by 0.191 cycles, which are 0.49 and 1.43 GHz/V against the 1.04 GHz/V of a 20 mV step (0.99 GHz/V from a 3 ns pulse of 20 mV). A full UP kick therefore moves the phase about 40% more than the model shows, and a full DN kick about half as much. With VBN held, the ring did not stall under the raised kick, although the review records stalls in the whole transistor loop.
* f(VCTRL) is taken at the DC values of VBN and VBP. The average VBP of an oscillating ring sits a few mV away, so the free-running frequency at a given VCTRL can differ from the whole loop's by about 1%. A comparison with the transistor loop should start the model at its own lock point.
* The divider delay is taken at one release phase, so the first fb edge after a release can move by up to one VCO period.
