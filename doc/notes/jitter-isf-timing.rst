=====================================================
jitter: kick timing and the ISF linearity check
=====================================================

1. Kick timing
==============

The jitter bench once planned its kicks from the frequency that the
operating-point search aimed at (701.2 MHz at ss on the extracted ring) while
the ring in the ISF decks ran at 704.9 MHz. Over the 90 cycles of a kick run
the kicks then slipped across the cycle, and each doubled kick landed a few
hundredths of a radian off its single kick. The old check interpolated the
single kicks' ISF at the doubled kick's phase and kept the largest of the
four, so its ratio followed the slip and the flank of the ISF it hit.

The bench now runs the unkicked ring first, without kick sources, and places
every kick at its fraction of the cycle it falls in, between that cycle's two
rising crossings of outp - outn. The last eight cycles must agree within 1%
of their mean period. A doubled kick lands at its single kick's phase one
spacing later, so the check is the least-squares slope of the four doubled
steps against their single steps. A linear node gives 2, and a pair near a
zero of the ISF weighs little. The window stays 1.8 to 2.2.

2. Ratio against kick timing
============================

The table below comes from scratch runs of the bench's ISF decks on the
extracted ring at ss (band 7, VCTRL 0.605 V, old biasgen cells, commit
571049c), with every kick moved by the offset given, in parts of the period.
"Planned" places the kicks from 701.236 MHz as before and reports the old
check; "planned, matched" is the new slope on those same runs; "fixed" is the
bench's new timing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Timing (ss, extracted ring, old cells)
     - Offset
     - Ratio p
     - Ratio tail
   * - Planned
     - 0
     - 2.04
     - 2.04
   * - Planned
     - +3%
     - 2.03
     - 2.00
   * - Planned
     - -3%
     - 2.03
     - 2.03
   * - Planned, matched
     - 0
     - 1.95
     - 1.90
   * - Planned, matched
     - +3%
     - 1.89
     - 1.62
   * - Planned, matched
     - -3%
     - 1.98
     - 1.99
   * - Fixed
     - 0
     - 1.99
     - 2.03
   * - Fixed
     - +3%
     - 1.99
     - 2.01
   * - Fixed
     - -3%
     - 2.00
     - 2.03

The fixed row at offset 0 is the bench's own run (section 3). With the fixed
timing the ratio moves by less than 0.02 over +-3% of the period on either
node. With the planned timing the pairs are not at matching phase, and the
matched slope reads 1.62 on the tail at +3%, so pairing by slot alone is
only valid once the kicks sit on the ring's own cycle.

The offsets of +-1% and the scratch sizes of the jitter estimate note
(amplifier pair 32 by 0.5 um, mirror 8 by 8 um, replica at 8 units) were not
run. On the rebuilt biasgen (two-stage tail-less amplifier, commit 51cbd07)
the bench's own run at ss read 1.99 on the p output and 2.03 on the tail,
the same as on the old cells, with no offset. The offsets were not repeated
on the rebuilt cells.

3. Bench run after the change
=============================

``signoff sim signoff/sbpll.toml jitter --corner ss -j 2`` on the extracted
ring with the old biasgen cells, with the code of commit 571049c, gave the
figures below in 290 CPU s (longest run 50 s).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Figure (jitter, ss, extracted ring)
     - Value
   * - Ring frequency (kicks planned for 701.2 MHz before)
     - 704.9 MHz
   * - Ratio p, tail
     - 1.99, 2.03
   * - Ring, pumps, bias
     - 4.34 ps, 2.37 ps, 19.17 ps
   * - Total
     - 19.81 ps
   * - VBP noise at 1 MHz
     - 46.9 nV/rtHz
   * - VBP time constant
     - 381 ps

The printed vbp_pole of 2.4e-46 was not a fault. It was the VBP pole mapped
to one reference period, exp(-1 / (25 MHz x 381 ps)), which is zero for
every purpose, and the bench now prints the time constant (vbp_tau_ps)
instead.
