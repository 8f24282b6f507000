====================================================
cp1: charge offset from the dump node at zero error
====================================================

1. Failure
==========

With the phase detector driving cp1 at zero phase error, cp1 delivered a
net charge of 1.04 fC a cycle into its held output, against a gain of
2.65 fC/ns. That is a static phase offset of about 0.39 ns. The dump node
sat at 0.82 V while VCTRL was 0.53 V (pfd testbench run by hand at tt,
band 4, schematic), so the switch source nodes jumped at every edge and
shared their charge with out. The dump keeper, a replica at minimum width,
did not track VCTRL because of the narrow-width shift of its threshold.

2. Fix
======

The keeper was widened to a ring half-buffer replica with devices of 1 um
and more. The dump node then sat 62 mV above VCTRL, and the charge at zero
error fell to 0.28 fC, a static offset of about 0.10 ns (same run, later
netlist). The remaining offset is still a large share of the lock window,
so the keeper and the switch node capacitances need another pass.

3. Later state
==============

With the replica reference and the half-unit dump keeper, the dump node sits
within 40 mV of VCTRL at 0.69 V in band 4. The charge at zero phase error is
0.44 fC against a gain of 5.8 fC/ns, a static offset of +75 ps (pfd
testbench through signoff at tt, schematic, VCTRL = 0.75 V, band 4). The sign
is now DN-heavy. The DN pulse is 22 ps longer than the UP pulse
(0.478 ns against 0.456 ns), which accounts for about a third of the charge.
