==============================================
d2s: bias from VBN and a folded first stage
==============================================

1. Design
=========

The converter takes its tail bias from VBN, the replica tail bias made by
biasgen, so its current follows the ring's current density over process,
supply, temperature and VCTRL. Its ports are given in the following table.

.. table:: d2s ports

   ======  =========  ==============================================
   Port    Direction  Function
   ======  =========  ==============================================
   vdd     supply     1.8 V supply
   vss     supply     ground
   vbn     input      tail bias from biasgen, shared with the ring
   inp     input      ring output outp
   inn     input      ring output outn
   out     output     clock to outbuf and the divider
   ======  =========  ==============================================

The first stage is one NMOS pair (6/0.15 um per side) on the ring outputs,
with its tail (8/0.5 um) at VBN and the ring tail's length. Each side
loads a PMOS diode (6/0.3 um), and each diode is mirrored 1:1 twice. One copy pulls
its own output up, and the other feeds an NMOS diode (3/0.3 um) whose mirror
pulls the opposite output down. The outputs (a0 following inp, b0 following inn)
therefore swing from vss to vdd whatever the ring's common mode, and the
stage switches where inp and inn cross. The first inverter pair is now
2/4 um, with its trip near mid-rail. The cross-coupled averaging stages,
the output inverter and its dummy are unchanged. The poly resistor and the
bias diode of the former converter are removed.

A rising edge of a0 passes one mirror and a falling edge two, and b0 is
the mirror image, so every clock edge again holds one fast and one slow
transition, which the cross-coupled inverters average.

The former first stage pulled its outputs down only to its tail node,
which rises with the ring's common mode, and the inverters that followed
had to trip above it. The folded stage removes that dependence.

A scratch probe (extracted ring, biasgen at the preset VCTRL, band 7) gave
the following VBN and the current of a 4/0.5 um device at VBN. The tail of
8/0.5 um carries twice this current, and the stage draws about three tail
currents from vdd.

.. table:: VBN at the preset VCTRL, scratch probe

   ==========  ========  ==================  =================
   Corner      VBN       4/0.5 um at VBN     Tail (8/0.5 um)
   ==========  ========  ==================  =================
   tt          0.908 V   79.6 uA             about 160 uA
   slow_cold   0.805 V   20.0 uA             about 40 uA
   ==========  ========  ==================  =================

2. Stop points
==============

The range bench (``d2s_range``) raises VBP from the preset with VBN held
and prints the last VBP at which d2s toggles rail to rail and the ring's
own stop. The ring is extracted and the other cells come from their
schematics. The runs before the change are those of the note on the
converter's stop point. The runs after the change were made on commit
a2385a4, with the first sizes of section 3, and are given in the following
table.

.. table:: Converter and ring stop, d2s_range, after the change (a2385a4)

   =========  ==============  ==============  ==============  ==============
   Corner     d2s, band 0     Ring, band 0    d2s, band 7     Ring, band 7
   =========  ==============  ==============  ==============  ==============
   tt         0.853 V         0.853 V         1.093 V         1.093 V
   ss         0.841 V         0.841 V         1.021 V         1.021 V
   ff         1.055 V         1.055 V         1.195 V         1.195 V
   slow_cold  none            none            0.731 V         0.731 V
   =========  ==============  ==============  ==============  ==============

In every band and corner the converter toggles up to the ring's own stop,
exactly as the former converter did, so the figures did not move. The
d2s_top rows that miss (band 0 at tt, both bands at ss, and both at
slow_cold) are therefore set by the extracted ring. The bench now judges the
ring from the preset even where d2s never toggled. At slow_cold in band 0
the ring itself did not cross zero four times within the bench's 30 ns
run at the preset VBP (0.611 V), so neither stop exists in the bench. A
scratch probe at that corner with VBP 0.1 V below the preset found the ring
at 174 MHz and the new converter's output swinging from -0.05 V to 1.78 V.

3. Tuning
=========

The tuning bench counts a point only where d2s toggles rail to rail, so it
also judges the converter at the ring's fastest points. With the first
sizes (commit a2385a4, ring extracted) every tuning row was met at ss and
ff. The results are given in the following table beside the datasheet's
figures for the former converter.

.. table:: Tuning rows, first sizes (a2385a4)

   ======  ==================  ==================  ================  ============
   Corner  Band 0 bottom       Band 7 top          Overlap           Dead points
   ======  ==================  ==================  ================  ============
   ss      228.5 MHz           894.2 MHz (892)     76.7%             0
   ff      247.2 MHz (245)     1345.8 MHz          84.0%             0
   ======  ==================  ==================  ================  ============

4. Duty and power
=================

The first sizes of the folded stage had the tail at 6/0.5 um and every
mirror device at L = 0.15 um (PMOS 4 um, NMOS 2 um). The ``duty`` bench
(20 mismatch samples at 400 and 700 MHz, ring extracted, other cells from
their schematics) was run with them on commit a2385a4. Its results are
given in the following table beside those of the former converter recorded
in the results table of the datasheet.

.. table:: Duty over 20 mismatch samples and power at 700 MHz, first sizes

   ======  ==================  ==================  ====================
   Corner  Former converter    First sizes         Power, first sizes
   ======  ==================  ==================  ====================
   tt      49.49 to 51.71%     48.90 to 52.64%     1.47 mW (was 1.60)
   ss      50.09 to 52.54%     49.54 to 53.09%     1.38 mW (was 1.36)
   ff      49.26 to 51.56%     48.71 to 53.37%     1.58 mW (was 1.96)
   ======  ==================  ==================  ====================

The duty of the nominal devices stayed within 49.90 to 50.64%, but the
spread widened. Sample 9 passed 53% at ss, and samples 9 and 17 at ff. Each output
is pulled up by one mirror and down by another, so the mismatch of these
1:1 mirrors unbalances the edges of a0 and b0, and at L = 0.15 um with 2 to
4 um of width that mismatch is large. The mirror devices were therefore
lengthened to L = 0.3 um (PMOS 6 um, NMOS 3 um), three times the area, and
the tail widened to 8/0.5 um to drive the added capacitance.


The duty bench was run again with these sizes on commit bd5c778. Its
results are given in the following table.

.. table:: Duty over 20 mismatch samples and power at 700 MHz, present sizes (bd5c778)

   ======  ==================  ===============
   Corner  Duty                Power
   ======  ==================  ===============
   tt      49.26 to 51.79%     1.62 mW
   ss      49.90 to 52.28%     1.53 mW
   ff      48.94 to 52.48%     1.69 mW
   ======  ==================  ===============

Sample 9 remains the highest at every corner (51.79%, 52.28% and 52.48%),
against 52.64%, 53.09% and 53.37% with the first sizes. On the same commit the tuning bench
at ff gave band 0's bottom at 247.0 MHz, band 7's top at 1344.4 MHz, 83.9%
of overlap and no dead point, and ``d2s_range`` at tt, ss and slow_cold gave the
same stops as in section 2 (at tt 0.853 V in band 0 and 1.093 V in band 7, at
ss 0.841 V and 1.021 V, at slow_cold 0.731 V in band 7, for d2s and the ring alike, and no swing of the
ring in band 0 at slow_cold at the preset). With the biasgen now in the duty
monitor decks, ``dutymon_dc`` at tt met its four rows (trips 44.98% and
55.02%, mismatch samples 44.86 to 45.00% and 54.90 to 55.00%).

5. Status
=========

The converter no longer limits the range bench at any corner run, so the
d2s_top rows that miss (band 0 at tt, both bands at ss, and both bands at
slow_cold) are set by the extracted ring's own stop and close only when the
ring's stop rises. The duty row was met at tt, ss and ff with the present sizes.
With these sizes the range bench at ff, the tuning bench at ss and
the other crossings of the range bench were not run.
