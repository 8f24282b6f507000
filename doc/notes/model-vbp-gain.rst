==========================================================
model: the ring's gain from VBP alone fades at high VCTRL
==========================================================

1. Failure
==========

The first model bench runs on the present cells (``signoff sim signoff/sbpll.toml model --corner X``, schematic, fitted at each corner) gave the results in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Greatest peaking (limit 2 dB)
     - 5.61 dB
     - 1.88 dB
     - 21.1 dB over the stable points
   * - Operating points with an unstable loop
     - 0 of 101
     - 0 of 104
     - 87 of 95
   * - Proportional gain a over the operating points
     - 0.090 to 0.265
     - 0.191 to 0.279
     - -0.176 to 0.100

At tt the worst peaking sits in band 7 at N = 18, where the lock point is VCTRL = 0.90 V and a = 0.090. At ff every band's lock point for N = 28 has a below 0.

2. Cause
========

The oscillator deck of the fit steps VBP by ±20 mV with VBN held at its DC value. The ring's frequency gain from VBP alone falls with VCTRL at every corner, and at ff it crosses zero near VCTRL = 0.8 V and changes sign above it. The gains measured in band 7 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - VCTRL
     - tt (MHz/V)
     - VCTRL at ff
     - ff (MHz/V)
   * - 0.45 V
     - -1814
     - 0.45 V
     - -1996
   * - 0.60 V
     - -1770
     - 0.62 V
     - -1846
   * - 0.75 V
     - -1150
     - 0.80 V
     - -80
   * - 0.90 V
     - -444
     - 0.97 V
     - +1316

With a = |kvbp| y ID R / f near zero the loop is left with its integral path alone, which is marginal, and a below zero puts a closed-loop pole outside the unit circle. The model bench then fails at ff rather than print figures that hold for the stable points only.

This is the small-signal gain. A 3 ns step kicks VBP by about 0.2 V, which can stall the ring, so the transistor lock runs at ff still settle, but the locked loop's proportional path is the small-signal one.

3. Fix
======

None in the model. The ring and vbuf are being reworked so that the kick acts on most of the ring's gain at every corner (the plan's rule on r near 1), and the model bench is to be rerun on those cells. The operating points of the present cells sit where the gain from VBP alone has faded, so lowering the lock points in VCTRL through the band placement would also help.
