======================================
biasgen: start-up with latched release
======================================

1. Design
=========

The start-up injects current into VBN through MSI (1/0.5 um PFET) until a
latch is set, and never again until the supply is removed. The sense
compares two copies of the replica's own currents:

- MSN (3.6/0.5 um) is an NMOS of the ring tail's type and length with its
  gate on VBN, at 1/10.7 of the replica tail's width.
- MSP (0.42/0.15 um) is a PMOS of the replica load's type and length with
  its gate on VCTRL, at 1/46 of the replica load's width.

At the operating point the tail and load carry the same current, so MSN
can sink 4.3 times what MSP sources and the sense node sn falls low. The
sense therefore trips once VBN gives about a quarter of the operating
current density, which lies below the operating VBN at every VCTRL,
corner and crossing, and it needs no fixed threshold.

When sn falls, MSS (1/0.15 um) pulls rel high and the latch (MLP and MLN,
with keeper MKP and a weak MKN of 0.42/4 um) holds it there, which turns
MSI off. While VDD ramps, CR (rel to VSS) and CRB (VDD to relb) hold rel
low, so the latch powers up with the kick on. The amplifier alone also
drives VBN up from zero (a at VDD turns MA2 off, ao rises and out2 falls),
but the latch does not rely on it.

The start-up nodes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Node
     - Meaning
   * - sn
     - sense, low once the replica tail carries more than a quarter of the load current
   * - rel
     - latch output, low while the kick is on, high after release
   * - relb
     - latch complement

2. Operating point of the latch
===============================

The latch has two states wherever the sense is off, so a DC operating
point alone could pick either. Both decks start it in its power-up state
(``.nodeset`` rel = 0, relb = VDD). Inside the window the sense is on, MSS
overpowers MKN and the operating point has the latch set, so the solution
is unique there. biasgen_dc counts a sweep in ``startup_on`` if sn is above
VDD/2 or rel is below VDD/2 at any point of the window. The first catches a
sense threshold above the operating VBN, the second a latch that the sense
cannot set. The reference bias of biasgen_startup starts the same way, and
the deck prints ``reference_released``.

3. Power-up
===========

biasgen_startup ramps VDD in 1 us with VCTRL held at the preset and
measures the time after the supply's 90% point at which VBN last leaves
2% of its final value. The runs below are ``signoff sim`` on commit
52653e4 (schematic biasgen, vbuf, lpf and d2s, extracted ring). The
earlier cell's figures (commit 6a7337e) are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Corner
     - Settling before (ns)
     - Settling after (ns)
     - Release (ns)
     - VBN against DC (%)
     - Clock edges
   * - tt
     - 99.0
     - 91.7
     - 501
     - 0.23
     - 59.5
   * - ss
     - 126.4
     - 134.6
     - 527
     - 0.23
     - 55.5
   * - ff
     - 88.4
     - 81.8
     - 491
     - 0.25
     - 74
   * - slow_cold
     - 341.3
     - 125.2
     - 617
     - 0.09
     - 21
   * - fast_hot_low
     - not run
     - 87.9
     - 527
     - 0.32
     - 83

The release time is counted from the start of the ramp. In every run the
latch ended set (``latch_released`` = 1) and the sense node sat below
0.07 V. At slow_cold the old sense held VBN near 0.70 V and the bias took
341 ns against 320 ns, and the new start-up settles in 125 ns. The clock
row (at least 20 edges) is met at slow_cold with 21.

4. Not covered
==============

The sequencer's bias-ready bit does not gate the start-up, because
biasgen keeps its ports. A supply dip that empties VBN after release is
recovered by the amplifier alone, and no run covers it.
