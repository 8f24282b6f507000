==================================================
ring: the first reworked and redrawn ring
==================================================

1. Design
=========

The ring was reworked in three parts and redrawn once, on commits kept in
the history of main but not in its tree (the trial's last commit is
0b8f671, and its sign-off run below ran on 6a043e3). The product still
carries the ring of the layout note, because the reworked ring missed four
rows that the present ring meets.

The three parts are given in the following table, each with the note that
records its design and its attempts.

================================  ===========================================  ============================
Part                              Change                                       Note
================================  ===========================================  ============================
Tail copy                         MRP's drain held at VBP by a tail-less        tail copy note
                                  amplifier on vbnr (MRA, MRB, MRD, MRM)
Stage                             pair 40/0.5 um replaced by a 9/0.3 um base    capacitance budget note
                                  and fingers of 2.7, 5.4 and 10.8/0.3 um, each
                                  on its own tail finger; finger switches at
                                  0.35 of the finger
Drawing                           table-driven pair and tail rows, the copy's   layout note, sections 8 to 10
                                  amplifier in the band cell
================================  ===========================================  ============================

The drawn trial ring measures 137.2 um by 95.9 um. Its stage nodes carry
58.7 to 72.7 fF of wiring, as the present drawing does, and the schematic
with the wire loads of ``make wireloads`` gives band 7's top at ss within
3.6% of the extracted ring (1475.0 against 1424.2 MHz).

2. Sign-off run of the trial
============================

``signoff run signoff/sbpll.toml`` ran on commit 6a043e3 with the extracted
trial ring and the other blocks from their schematics, and
``signoff run signoff/ring.toml`` passed there (drc, lvs, pex, ringosc and
the layout fault). The rows that changed most are given in the following
table, beside the product ring's figures from the sign-off runs that the
README and the pending list name (commits bc9b9d2 and e0cd5d7) and, for the
kick margin, ``signoff sim`` of the kick bench at tt on commit b1b65f0.

.. table:: Trial ring against the product ring (extracted rings)

   ======================  ===========  ====================  ====================
   Row                     Limit        Product ring          Trial ring
   ======================  ===========  ====================  ====================
   band_high (ss)          min 700      892 MHz               1424 MHz
   band_low (ff)           max 400      245 MHz               288 MHz
   bandwidth_high          min 12       13.6 at tt            11.5 at tt (missed)
   bandwidth_low           max 30       31.1 at ff            28.75 at ff
   peaking                 max 2        2.14 to 2.88 dB       2.00 to 9.97 dB
   duty                    47 to 53 %   48.9 to 52.5 %        46.28 to 52.70 %
                                                              (missed, sample 1
                                                              at tt and ff)
   d2s_top band 7, tt      min 1.08     1.093 V               1.043 V (missed)
   d2s_top band 0, ff      min 1.05     met                   1.005 V (missed)
   kick_margin             min 0.1      0.141 V at tt         0.094 V at tt and ff
                                                              (missed)
   supply_step             max 2        2.67 to 3.49 %        0.76 to 2.19 %
   power (tt)              max 28       16.6 mW               11.2 mW
   lock_corners            max 30       22 to 27              22 to 28
   model_agreement         max 20       10.4 to 14.4 %        18.1 to 18.7 %
   vbp_ripple              max 20       17.7 to 20.1 mV       19.4 to 23.1 mV
   ======================  ===========  ====================  ====================

The jitter bench stopped on the trial ring, because its reading of the
first stage expects one tail node and the fingered pair has four. The
bench was not repaired in the trial.

3. Why it did not land
======================

The trial meets the tuning rows with margin and cuts the ring's power and
the supply step, but four rows that the product meets were missed, and a
row once met must not move to the pending list.

The faster ring raises the gain from VBP, so a rises with it and the
bandwidth reaches fref/11.5 at tt in band 1 at N = 16 (a = 0.38). A vbuf
1.2 times wider lowers the kick and gave fref/13.5 at tt and fref/15.2 at
ff in the model bench (commit 0b8f671), with bandwidth_low at ff then at
fref/30.08.

The kick margin reads 0.094 V in band 0 at tt and ff. Scratch runs of band
0 at ff showed the ring still oscillating at 134 MHz at VBP 1.03 V, 115 MHz
at 1.045 V and 25 MHz at 1.14 V, with d2s toggling rail to rail, while the
kick bench's 40 ns runs count a ring under about 120 MHz as stopped. With
the stop search run for 120 ns the margin on the schematic trial ring at ff
read 0.1875 V. The d2s_range deck has the same floor (30 ns runs), which is
the likely reason for the two d2s_top misses. Neither bench change is in
the product.

The duty misses come from one mismatch sample (sample 1 gives 46.39% at tt
and 46.28% at ff at 700 MHz). Short duty runs (``--samples 2`` at tt,
700 MHz in band 5) were made to find the part of the trial that causes it.
They are given in the following table.

.. table:: Sample 1 at 700 MHz and tt, duty bench

   ==============================================  ==========  ==========
   Variant                                         Netlist     Duty
   ==============================================  ==========  ==========
   trial with vbuf 1.2 times wider (0b8f671)       extracted   46.35 %
   same                                            schematic   45.00 %
   every pair device twice as wide                 schematic   45.06 %
   finger switches at their former widths          schematic   44.76 %
   pair fingers on the common tail node            schematic   45.39 %
   d2s input pair four times as wide               schematic   43.90 %
   former stage with the held tail copy            schematic   49.55 %
   ==============================================  ==========  ==========

The held copy alone keeps sample 1 inside the limits, so the resized stage
is the cause, but neither its pair's area, its switches nor its separate
tail nodes is. A change of the device list can also give each device
another draw of the same seed, so sample 1 of the trial need not be the
same draw as sample 1 of the product. The cause was not found.

4. Next attempt
===============

The next attempt starts from commit 0b8f671. It needs the cause of the duty
miss found, the stop searches of the kick
and d2s_range benches run long enough to see the ring near its stop, the
jitter bench's stage reading extended to fingered tails, and the bands,
vbuf and the pumps re-based together so that a and b hold over each band's
window (the gain box of the model note).
