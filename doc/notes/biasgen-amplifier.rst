===================================================
biasgen: replica amplifier over the VCTRL window
===================================================

1. Failure
==========

biasgen's replica amplifier is a PMOS pair at VCTRL (8/0.5 um) fed by a
PMOS tail from VDD. VDD - VCTRL is one load VSG, so the tail runs out of
VSD as VCTRL rises. At commit 29ed135 biasgen_dc gave a replica error of
8.6 mV at tt and 228.9 mV at slow_cold (ss, 1.71 V, -40 C), with a VBP
error of 187 mV and the start-up sense on.

2. First candidate
==================

A tail-less (pseudo-differential) pair was tried in a scratch copy of the
netlist at commit 29ed135, on the schematic cells with the extracted ring.
The schematic was not changed. The sizes are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Before
     - Candidate
   * - MA1, MA2
     - 8/0.5 um, source on the tail
     - 9.6/0.15 um, source at VDD
   * - MAM1, MAM2
     - 2/1 um
     - 16/4 um
   * - MAT, MAD, MAB
     - tail and its bias
     - tail shorted, bias left in place

biasgen_dc with the candidate gave the figures below (``signoff sim``,
schematic cells, extracted ring, scratch copy of commit 29ed135).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Replica error
     - VBP error
   * - tt
     - 182.4 mV
     - 108.1 mV
   * - slow_cold
     - 228.9 mV
     - 187.5 mV

3. Findings
===========

At slow_cold the replica follows VCTRL only to about 0.70 V. Above it VBN
stops near 0.70 V and node a stays at 0.72 V, because the start-up device
MSI holds VBN up once its sense node falls (S-2). With MSI held off in the
same scratch deck, the replica followed VCTRL over the whole sweep, 0.45 to
0.95 V, with an error of 60 mV at 0.45 V and 42 mV at 0.95 V. The
pseudo-differential pair has too little gain at L = 0.15 um, so the two
mirror nodes sat 0.55 V apart at 0.45 V and the error follows that offset
over the gain. The start-up and the amplifier therefore both have to change
before slow_cold can meet 10 mV.

A second scratch variant took the inputs down to 2.4/0.15 um and the
mirror up to 32/4 um, so that the mirror's gate sits nearer the amplifier's
output, again with MSI held off. The operating points below come from a DC
sweep of the same scratch deck (schematic cells, extracted ring, band 0).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Replica at VCTRL 0.45 V
     - Replica at the window's top
   * - tt
     - 0.483 V (+33 mV)
     - 0.981 V at 1.05 V (-69 mV)
   * - slow_cold
     - 0.472 V (+22 mV)
     - 0.908 V at 0.96 V (-52 mV)

The mirror's two nodes still sat 0.19 to 0.53 V apart over the window, so
the pseudo-differential pair alone cannot hold the replica within 10 mV.
It needs more gain behind it (a cascode or a second stage) or an output
stage that balances the mirror at the operating point.

4. Not done
===========

No schematic was changed. The next steps are a second gain stage or
cascoded mirror after the tail-less pair, a start-up that senses VBN and
latches its release, the saturation row of biasgen_dc, the bias_noise
bench and the runs at tt, ss, ff and the four crossings.
