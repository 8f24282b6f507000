==================================================
ring: the reworked and redrawn ring
==================================================

1. Design
=========

The ring was reworked in three parts and redrawn once. It was first signed
off as a trial (last commit 0b8f671, sign-off run on 6a043e3), which missed
four rows that the former ring met, and it entered the product once those
misses were repaired in vbuf, d2s, cp2 and two benches (section 4).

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

3. Misses of the trial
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

4. Repairs
==========

The trial's misses and the misses that its later changes brought are given
with their repairs in the following table.

================================  ==========================================  ===============================
Miss                              Repair                                      Record
================================  ==========================================  ===============================
bandwidth_high fref/11.5 at tt    vbuf widened to 0.6 of a ring stage          vbuf stage share note
kick_margin 0.094 V               stop search run for 120 ns                   section 3
d2s_top band 7 at tt, band 0      each failing point of the d2s_range search   section 3
at ff                             run again for 120 ns
duty, sample 1 at 46.3%           d2s's tail 16/0.5 um instead of 8/0.5 um     d2s tail note
band 4 dead at ff, VCTRL 0.45 V   d2s's tail gate filtered from VBN            d2s tail note, section 4
vbp_error 15.4 mV at ff           vbuf's base loads in two fingers             vbuf stage share note
pump_x_low, pump_y_low at ss      pump bench counts vbuf's 0.6 share           vbuf stage share note
cp2_charge -10.22 fC at ss        cp2's up driver pull-up 3 um                 cp2 up driver note
jitter bench stopped              every live tail of the first stage held,     jitter estimate note, section 6
                                  sensed and kicked
================================  ==========================================  ===============================

5. Sign-off run of the reworked ring
====================================

``signoff run signoff/sbpll.toml`` ran on commit a016617 by the same steps
as ``.ci/run`` after its build, with the extracted ring and the other
blocks from their schematics, and ``signoff run signoff/ring.toml`` passed
there. Every row that the former ring met is met, and d2s_top band 0 and
band 7 at ss and model_b_hold are met as well. The rows that changed most
are given in the following table, beside the former ring's sign-off run
(fresh clone of bda64e9).

.. table:: Reworked ring against the former ring (extracted rings)

   ======================  ===========  ====================  ====================
   Row                     Limit        Former ring           Reworked ring
   ======================  ===========  ====================  ====================
   band7_top_slow (ss)     min 770      898 MHz               1424 MHz
   band0_bottom_fast (ff)  max 360      245 MHz               289 MHz
   bandwidth_high          min 12       13.64 at tt           13.32 at tt
   bandwidth_low           max 30       31.1 at ff            30.8 at ff
   peaking                 max 2        2.14 to 2.88 dB       2.39 to 13.34 dB
   duty                    47 to 53 %   47.8 to 52.5 %        48.45 to 51.65 %
   d2s_top band 7, tt      min 1.08     1.093 V               1.123 V
   d2s_top band 0, ss      min 1.10     0.841 V               1.101 V
   kick_margin             min 0.1      0.141 V               0.203 V
   supply_step             max 2        1.69 to 3.49 %        0.75 to 2.20 %
   power (tt)              max 28       17.4 mW               11.7 mW
   lock_corners            max 30       22 to 26              24 to 28
   model_agreement         max 20       9.1 to 10.7 %         15.3 to 19.8 %
   vbp_ripple              max 20       17.7 to 20.1 mV       18.2 to 21.8 mV
   cp2_charge              -10 to 10    -9.80 fC at ss        -6.94 fC at ss
   jitter (ss)             max 15       23.5 ps               36.6 ps
   ======================  ===========  ====================  ====================

The model now agrees with the whole transistor runs by 19.8% at tt, close to
its 20% row. The peaking grows at ff because the faster ring puts the
lock points of bands 4 to 7 near the top of their windows, where the ring's
gain from VBP and with it a fall (a = 0.030 in band 7 at N = 23, VCTRL
0.964 V). The jitter grows with the ring's gain from VBP, since VBP's
noise is unchanged (54.7 against 56.0 nV/rtHz at 1 MHz).

6. Still open
=============

The bands, vbuf and both pumps are not yet re-based on the reworked ring,
so 700 MHz does not sit in the middle third of its band's window at ss and
a and b do not hold over each band's window at ff. The supply step at ff
(2.20%) and the peaking and bandwidth rows stay on the pending list with
these figures.
