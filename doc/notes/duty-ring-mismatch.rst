==================================================
duty: mismatch spread with the ring as the source
==================================================

1. Failure
==========

The duty testbench now drives d2s and outbuf from biasgen, vbuf and the ring.
Each sample finds its own 400 and 700 MHz points as the loop would (binary band
search at mid-range VCTRL, then VCTRL within 1% of the target) and reads the
duty of clk_out over four cycles. With 20 mismatch samples on the schematic
(``signoff sim`` of the duty bench at tt, ss and ff) the duty spread is wider
than with the former ideal ramps, whose figures are those the datasheet
recorded. Both are given in the following table.

.. table:: Duty over 20 mismatch samples, 400 and 700 MHz, schematic

   ======  ==========================  ===============================
   Corner  Ideal ramps (former bench)  Ring, biasgen and vbuf
   ======  ==========================  ===============================
   tt      48.7 to 50.3%               47.4 to 52.6%
   ss      49.0 to 51.6%               48.2 to 53.2%
   ff      49.0 to 50.1%               47.1 to 52.9%
   ======  ==========================  ===============================

The nominal devices give 49.9 to 50.7% at the same points, so the spread is
mismatch.

At ss, sample 5 reads 53.17% at 700 MHz, over the specification's 53%.

2. Cause
========

The former bench fed d2s exactly complementary ramps, so only the mismatch of
d2s and outbuf moved the duty. The ring's own mismatch now enters as well,
through unequal swings and crossing levels of outp and outn. The shares of
the ring and of d2s have not been separated.

3. Fix
======

None yet. The ring and d2s are being redesigned, and the duty row stands
pending until the spread fits 47 to 53% at every corner.
