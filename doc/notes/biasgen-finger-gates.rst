=====================================================
biasgen: replica load fingers on an undriven gate net
=====================================================

1. Failure
==========

In the first netlist of biasgen, the band switches of the replica's
VCTRL-gated load fingers drove a net named after the ring's VBP fingers,
while the finger gates sat on a net that nothing drove. ngspice reported a
singular matrix at that net and settled the gates at an arbitrary voltage,
so the off fingers conducted. In an operating-point run of biasgen and vbuf
by hand at tt in band 0, VBP from vbuf sat 57 mV below the replica output
at VCTRL = 0.75 V and 117 mV below it at 1.05 V, and the replica's load
devices carried 25 uA of an 87 uA tail current.

2. Fix
======

The finger switches of the replica now drive gate nets named after the
control net they connect to (vctrl0 to vctrl2). In the same run, VBP
follows the replica output within 5 mV and the replica output follows
VCTRL within 15 mV from 0.45 V to 1.05 V.
