=====================================================
d2s: stop above the lock point from a fixed threshold
=====================================================

1. Failure
==========

The proportional kick raises VBP above its lock point for a moment, and the
oscillator chain must keep clocking the divider while it does. The
converter of the note on edge asymmetry shifted each ring output down by
an nfet follower and switched it with an n-heavy inverter. That gives each
side a fixed input threshold near 1.2 V at tt, whatever the ring's common
mode, so the converter stops as soon as one output no longer crosses it.

The range bench (``d2s_range``) drives the converter from the ring. VBN is
made by biasgen at the preset VCTRL (a third of VDD), and VBP is held by a
source through 400 ohm and raised in steps of 40 mV and then 10 mV until
the converter's output no longer swings past 10% and 90% of VDD three times
within the last 24 ns of a 30 ns run. With VBN held, a higher VBP lowers the
ring's common mode as well as its swing. At VBP = 0.94 V the outputs swung
from 0.50 V to 1.17 V and the shifted signal stayed below 0.42 V. The
figures of the first converter are given in the following table
(schematic, tt, band 0).

==========================================  ============
Quantity                                    Value
==========================================  ============
Last VBP at which d2s toggled               0.71 V
Ring frequency there                        594 MHz
Ring frequency one step above (0.72 V)      590 MHz
==========================================  ============

The ring kept running at the first step where the converter stopped, so the
stop was the converter's own. A scratch run with the ring's tails taken
from VBP, as the loop plan proposes, showed the opposite shift. There the
outputs stay near VDD at the top and their low level rises with VBP, so the
threshold must instead sit high.

2. Fix
======

The followers and the first inverter pair were replaced by two NMOS
differential pairs, each with a PMOS mirror load, that take the ring outputs
directly with swapped inputs. The output of each pair (a0, b0) swings from
just above its tail node to VDD, and the crossing of the two inputs, not a
fixed level, decides when it switches. The tails (170 uA each) are mirrored
from a diode fed through a res_high_po resistor, so the converter needs no
bias port. The rising edge of a mirror output is slower than its falling
edge, but the two outputs always switch in opposite directions, so every
edge of the clock contains one fast and one slow transition and the weak
cross-coupled inverters average them. The p-heavy inverters (1.5/6) that
follow trip above the highest tail node, which reached 0.72 V in a DC sweep
of the inputs at tt. The second inverter pair, its
cross-coupled pair and the output inverter with its dummy are unchanged.

The results after the fix are given in the following table (schematic).
The range rows use the bench above, the duty and power rows the ``duty``
bench with 20 mismatch samples at each corner.

.. table:: Converter after the fix

   ======  ==================  ==================  ===============  =======
   Corner  Last VBP, band 0    Last VBP, band 7    Duty, samples    Power
   ======  ==================  ==================  ===============  =======
   tt      1.28 V (690 MHz)    1.28 V (1415 MHz)   49.70 to 51.33%  1.62 mW
   ss      1.29 V (573 MHz)    1.29 V (1222 MHz)   50.26 to 51.99%  1.38 mW
   ff      1.27 V (878 MHz)    1.27 V (1741 MHz)   49.82 to 50.84%  1.95 mW
   ======  ==================  ==================  ===============  =======

The sweep ends at VBP = 1.30 V, so every figure in the table is the last
step of the bench at its corner and not a stop of the converter. The ring
still ran there at every corner. The duty of the nominal devices was 50.18%
to 50.45% at tt, 50.73% to 51.18% at ss and 50.08% to 50.19% at ff, and the
power is that of d2s and outbuf at 700 MHz.

Scratch runs of the duty deck at tt (nominal devices), with the ring stood
in for by a trapezoid from a low level to VDD, gave 50.2% to 50.5% at 400
and 700 MHz for low levels of 1.05 V, 1.15 V and 1.25 V. These are the
output ranges expected of a ring whose tails follow VBP, but such a ring has
not yet driven the converter in a bench.

3. Load on the ring
===================

Each ring output now drives two pair gates of 4 um instead of one follower
of 24 um. The tuning bench (schematic) was run again with the new converter
at every corner, and its results are given in the following table beside
those of the first converter.

======  =========================  =========================
Corner  Band 0 bottom (MHz)        Band 7 top (MHz)
======  =========================  =========================
tt      190.9 (was 191)            1586 (was 1574)
ss      289.4 (was 289)            1322 (was 1312)
ff      192.7 (was 194)            1967 (was 1952)
======  =========================  =========================

Every tuning row stays met at every corner.
