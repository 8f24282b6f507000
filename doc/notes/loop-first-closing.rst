===================================
loop: first closing, block by block
===================================

1. Swaps
========

The loop was first closed at tt on the behavioural blocks of ``spice/behavioural.spice``, and the blocks were then swapped for their transistor cells in turn. Every run is ``python3 -m sbpll.loop --behavioural BLOCKS`` at tt with N = 28 at 700 MHz and the reference 3 ns behind the first divider edge. The behavioural ring was a straight line in VBP through 700.1 MHz at 0.7605 V with -2313 MHz/V, taken from the tuning bench at tt, and the behavioural pumps, filter and VCTRL buffer carried the values that the loopgain bench measured at tt (6.1 µA, 520 µA, 22.8 pF, 209 Ω). The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Transistor blocks
     - Lock cycle
     - Note
   * - none
     - 20
     -
   * - pfd
     - 19
     -
   * - pfd, lockdet
     - 19
     -
   * - pfd, lockdet, cp1, cp2
     - no lock
     - behavioural biasgen gives VBN = 0, so the transistor pumps carry no current
   * - pfd, lockdet, lpf, biasgen, vbuf
     - 21
     - bias swapped before the pumps for that reason
   * - pfd, lockdet, cp1, cp2, lpf, biasgen, vbuf
     - 24
     -
   * - all but ring and divider
     - 19
     - the fallback settling run's arrangement
   * - all
     - 25
     - first cut of vbuf and cp1

2. Failures met on the way
==========================

The first whole transistor run never locked. The phase error ran away by 0.21 ns a cycle because hold came up set from power-up, so the PFD's enable stayed low. The lock detector's latch powers up in either state, so the bench now holds clear high until the divider is released, as the controller's reset will.

Once the PFD ran, the loop locked at cycle 25, but the phase error first fell from -3.2 ns to -0.3 ns in one cycle and then overshot to +0.27 ns, on the edge of the ±0.25 ns window. Two causes were found.

* The operating point of the lock run was taken from a tuning run without the pumps, while cp2's idle current moves VBP in the loop. The free-running loop ran 0.5% fast, which the integral path had to remove. The operating-point search now holds both pumps idle on VCTRL and VBP, and the same first cut then locked at cycle 16.
* The loopgain bench measured the sampled gains at tt as a = 0.11 from VBP alone and b = 0.037, against 0.275 and 0.016 in the plan. The ring's frequency gain from VBP alone (about 0.72 GHz/V) is well below its gain from VCTRL (2.43 GHz/V), because VBN does not follow a kick on VBP, so a = y/2 does not hold. b was twice the plan's because the oscillator gain is steep. The loop was underdamped and rang for about 26 cycles at ff, where it ended 0.38 ns outside the window.

A 3 ns step also stalls the ring for most of the 3 ns DN pulse, since VBP rises by about 0.1 V with VBN held. The first cycle then removes nearly the whole step, which a linear model of the loop will not show.

3. Fix
======

vbuf was halved in every device, so its 1/gm doubled to 421 Ω while VBP still equals VCTRL, and cp1's reference replica was halved, so x fell to 0.0032. The loopgain bench then gave a = 0.18 from VBP and b = 0.017 at tt. The results of the lock runs after this change are given in the datasheet.
