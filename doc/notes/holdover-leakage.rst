=============================================
model: leakage into C1 at holdover in band 0
=============================================

1. Failure
==========

The bias deck of the model fit measures the current into VCTRL with both pumps idle and preset low, as in holdover. At ss (125 °C) it reads 22.8 nA in band 0 at VCTRL = 0.45 V, against the plan's budget of 2 nA at 125 °C (``signoff sim signoff/sbpll.toml model --corner ss``, schematic). Band 7 reads 2.1 nA at the same point. At tt the worst band reads 0.79 nA and at ff 0.09 nA.

Over a 5 µs reference loss, 22.8 nA moves VCTRL by 4.5 mV on C1 (25.6 pF at ss), well past the 0.2% frequency error that the relock budget allows.

2. Cause
========

The leakage grows by 6.9 nA for each band bit that is low at VCTRL = 0.45 V (band 7: 2.1 nA, bands 3, 5 and 6: 9.0 nA, bands 1, 2 and 4: 15.9 nA, band 0: 22.8 nA), and by 3.0 nA a bit at VDD - 0.75 V. biasgen and cp2 pass VCTRL to the gates of their band fingers through transmission gates. An idle finger's gate node is pulled to vdd, so its switch sits off with VDD - VCTRL across it, and at 125 °C that switch leaks from vdd into C1.

A first version of the bias deck counted the VCTRL pins of its own pump copies as well and read 46 nA in band 0. The copies now see a buffered copy of VCTRL.

3. Fix
======

biasgen has since lost its band fingers, so the leakage comes from cp2
alone. cp2 passes VCTRL to the gates of its load fingers through
transmission gates, and an idle finger's gate is pulled to vdd, so the
PFET of each off switch sits at VSG = 0 with VDD - VCTRL across it. A DC
deck of cp2 alone at ss, 125 C, band 0, pumps idle (schematic, run with
ngspice outside signoff) reads the following current into VCTRL.

=========================  ==============  ==============
Switch PFET                VCTRL = 0.45 V  VCTRL = 0.96 V
=========================  ==============  ==============
L = 0.15 um (before)       11.8 nA         5.4 nA
L = 0.5 um (after)         0.020 nA        0.017 nA
=========================  ==============  ==============

The three switch PFETs (MTcp0 to MTcp2) now have L = 0.5 um. They carry
no DC current, and the NFET of each gate passes the bottom of the VCTRL
range, so the longer channel only slows the finger gate's settling after a
band change, which the search's counting windows cover many times over.
The model's relock and cold start at ss are rerun with the refitted
leakage.
