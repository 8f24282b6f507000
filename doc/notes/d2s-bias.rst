==============================================
d2s: stop point against the ring's own stop
==============================================

1. Stop points of the present converter
=======================================

The range bench (``d2s_range``) drives d2s from the extracted ring with VBN
from biasgen at the preset VCTRL and VBP raised from a source through 400 ohm.
It was run on commit 29ed135 at tt, ss and ff. Its results are given in the
following table (d2s, biasgen and outbuf from the schematic, ring extracted).

.. table:: Converter stop, d2s_range on 29ed135

   ======  ================  ================  =========  ===========
   Corner  Last VBP, band 0  Last VBP, band 7  Ring next  CPU time
   ======  ================  ================  =========  ===========
   tt      0.853 V           1.093 V           0 MHz      108 s
   ss      0.841 V           1.021 V           0 MHz      111 s
   ff      1.055 V           1.195 V           0 MHz      148 s
   ======  ================  ================  =========  ===========

In every case the ring itself no longer oscillated at the next step ("Ring
next" reads 0 MHz in both bands), so these stops are set by the extracted
ring and not by the converter. The limits of the d2s_top rows (1.08 V at tt,
1.10 V at ss) lie above the ring's own stop in band 0 at tt and ss and in
band 7 at ss.

2. Ring's own stop in the bench
===============================

The bench now steps VBP on from the converter's stop in 10 mV steps and
prints the ring's own stop (``vbp_ring_stop_b0_v``, ``vbp_ring_stop_b7_v``).
The ring counts as swinging while outp - outn crosses zero twice and spans at
least a tenth of VDD peak to peak after 6 ns. A run therefore shows whether
the converter stops below the ring. The results of the new deck (same
netlists as above) are given in the following table.

.. table:: Converter and ring stop, d2s_range with the ring's stop

   =========  ===============  ===============  ===============  ===============
   Corner     d2s, band 0      Ring, band 0     d2s, band 7      Ring, band 7
   =========  ===============  ===============  ===============  ===============
   tt         0.853 V          0.853 V          1.093 V          1.093 V
   ss         0.841 V          0.841 V          1.021 V          1.021 V
   slow_cold  none             not searched     0.731 V          0.731 V
   =========  ===============  ===============  ===============  ===============

At tt and ss the converter toggles up to the ring's own stop in both bands,
so the rows below their limits (band 0 at tt, both bands at ss) are missed
by the extracted ring. At slow_cold band 0 never toggled, and the ring's
stop is only searched above a step where the converter toggled. That run
printed 0 for the ring's stop, and the deck now prints in its place that the
stop was not searched. In band 7 at 0.741 V, the step above the ring's stop,
outp - outn still spanned 0.97 V but did not cross zero four times after
6 ns, so the ring there had settled or slowed rather than lost its swing. The CPU time of the deck
was 107 s at tt and ss and 32 s at slow_cold. The step that ends the
converter's sweep is now judged for the ring from its own run rather than
simulated again, and ``signoff sim signoff/sbpll.toml d2s_range --corner tt``
then gave the same four stops in 97 CPU s.

3. Status
=========

The converter is now biased from VBN through a folded first stage (note
"d2s: bias from VBN and a folded first stage"). Rerun on commit a2385a4,
the range bench gave the same stops as above at tt, ss, ff and slow_cold,
again at the ring's own stop in every band, so the d2s_top rows that miss
wait for the ring's stop to rise. The bench now judges the ring from the
preset VBP even where d2s never toggled. At slow_cold in band 0 the ring
itself did not swing at the preset, so that run prints no stop for either.
