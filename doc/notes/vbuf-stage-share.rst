=====================================================
vbuf: 0.6, then 0.66 of a ring stage
=====================================================

1. Design
=========

The reworked ring raises the gain from VBP, so cp2's kick gave a = 0.38 and
a bandwidth of fref/11.5 at tt in band 1 at N = 16, against fref/12. vbuf
was widened from half a ring stage to 0.6 of one (tail, replica pair device
and diode loads, base and fingers alike), which lowers its 1/gm and the
kick on VBP by the same factor. The model bench then gave fref/13.5 at tt
and fref/15.2 at ff (commit 0b8f671, note on the reworked ring).

2. Failures
===========

The sign-off run of the reworked ring on commit 959ba2c found two rows
missed that the product met.

VBP stood 10.2, 11.1 and 15.4 mV off VCTRL in band 0 at tt, ss and ff,
against 10 mV (biasgen_dc). The product's vbuf gave 3.0 to 7.3 mV there.
The base diode loads had become single 3.6 um fingers, which the kit's
models treat apart from the replica's 2.4 um fingers. Scratch runs of the
biasgen_dc deck at ff, with one vbuf device changed at a time, are given in
the following table.

.. table:: VBP error at ff in bands 0, 4 and 7, biasgen_dc deck

   ============================================  ==========================
   vbuf                                          Error (mV)
   ============================================  ==========================
   half a stage (product)                        7.3, 3.3, 7.9
   0.6 of a stage, loads 3.6 um in one finger    15.4, 6.2, 4.2
   same, tail and pair in three fingers          24.3, 10.5, 7.8
   same, loads 3.6 um in two fingers             5.9, 3.8, 6.4
   ============================================  ==========================

With the loads in two fingers the error is 6.9, 4.3 and 6.5 mV at tt and
6.9, 4.1 and 5.6 mV at ss.

The pump bench read x and y 1.2 times low (x 0.00257 and y 0.275 at ss,
against 0.0027 and 0.30), because it takes one ring stage's current from
two copies of vbuf. The pumps and the ring's tails were unchanged. The
bench now divides the copies' current by 1.2, and a unit test checks that
factor against the tail widths of both schematics.

3. 0.66 of a ring stage
=======================

The fit had read the ring's gain from VBP before the held tail copy settled
(model kvbp settling note). With the settled gain, a rises toward the tops
of the bands' windows and bandwidth_high fell to fref/11.64 at tt and 11.32
at ss. vbuf was widened again, to 0.66 of a ring stage (every width 1.1
times, the diode loads 3.96 um in two fingers), which gave fref/12.65,
12.34 and 14.10 at tt, ss and ff in the model bench and vbp_error 4.12 mV at
ff (biasgen_dc), with the pump bench's factor at 1.32. The figures are in
that note, section 4.
