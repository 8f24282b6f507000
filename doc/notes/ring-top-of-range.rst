=======================================================
ring: no oscillation at the top of the VCTRL range
=======================================================

1. Failure
==========

The sbpll architecture (Section 5, Budgets) gives the usable control range as
0.45 V to VDD - 0.75 V at every corner. In the tuning runs of the schematic
(``signoff sim`` of the tuning bench at tt, ss and ff), no band oscillated at
VCTRL = VDD - 0.75 V at tt or ss, and only band 7 did at ff (199 MHz). The
highest grid point at which every band oscillated is given in the following
table.

=======  ==========================  ===========================
Corner   Last point, all bands run   Band 0 there
=======  ==========================  ===========================
tt       0.930 V (VDD - 0.870 V)     191 MHz
ss       0.858 V (VDD - 0.852 V)     289 MHz
ff       1.002 V (VDD - 0.888 V)     193 MHz
=======  ==========================  ===========================

At VDD - VCTRL = 0.75 V the load devices have almost no overdrive. An
operating-point run of a diode-connected pfet_01v8 (W = 4 um, L = 0.15 um)
at 0.75 V gave a threshold of 0.70 V at tt and 0.77 V at ff (-40 C), so the
stage current collapses (the ring draws 0.3 mW there at tt) and the stage
gain falls below what four stages need. The biasgen amplifier, whose tail
is gated by VCTRL, starves in the same region, and at ff VBP sat 73 mV
below VCTRL = 1.14 V.

2. Status
=========

Not fixed. The bands cover 400 to 700 MHz with wide overlap from the lower
part of the range at every corner, so the specification's tuning rows are
met. The upper end of the usable range is VDD - 0.89 V on this grid, not
VDD - 0.75 V. A loop whose VCTRL rises past it sees the ring stop, which
calls for a faster oscillator and so pulls VCTRL back down, as long as the
pumps stay biased (VBN is still 0.65 V there). That recovery has not been
simulated.
