=============================================
model: the gain box misses at its corners
=============================================

1. Failure
==========

The model bench judges a box of a ± 10% and b ± 20% around the centre of every band's
and N's window at its four corners (sbpll sampled loop model, Section 3.1). On the
present design each of its six rows misses at tt, ss or ff (``signoff sim signoff/sbpll.toml
model --corner X``, extracted ring and the schematic of the rest, tt and ss on commit
270fff5, ff on f6f8ac6). The worst corners are given in the following table.

========================  ========  =====================================  =========================
Figure                    Budget    Worst corner                           Value
========================  ========  =====================================  =========================
Latest lock cycle         ≤ 25      tt, band 6, N = 16, a 0.201, b 0.0121  32
                                    ss, band 2, N = 23, a 0.178, b 0.0099  36
                                    ff, bands 4 to 7, N = 16 to 23         21 corners unlocked at 40
Peaking                   ≤ 1.6 dB  tt, band 7, N = 28, a 0.217, b 0.0330  2.80 dB
                                    ff, band 7, N = 20, a 0.097, b 0.0114  3.88 dB
f_ref / bandwidth, least  ≥ 14      tt, band 1, N = 16, a 0.346, b 0.0160  12.65
f_ref / bandwidth, most   ≤ 25      ff, band 7, N = 20, a 0.097, b 0.0076  36.15
Hold of a                 ≤ 10%     ff, band 6, N = 19                     42.11%
Hold of b                 ≤ 20%     ff, band 6, N = 27                     24.71%
========================  ========  =====================================  =========================

2. Cause
========

The centres lie away from the loop plan's. At N = 28 the centre a is 0.234 to 0.241 at
tt and 0.182 to 0.216 at ss, against 0.27 to 0.28, and the centre b is 0.0197 to 0.0275
at tt, against at most 0.014. A low a with a high b peaks, and a low a with a low b
settles slowly after its overshoot. At ff the lock points of bands 4 to 7 for N = 16 to
23 lie at VCTRL 0.88 to 0.96 V, where the ring's gain from VBP falls to about 0.78 GHz/V
against 1.3 to 1.9 GHz/V lower in the window. There a falls to 0.10 to 0.16, so those
corners do not lock within the 40-cycle run, and across band 6's window at N = 19 VBP's
impedance R rises by about 80%, which moves a by 42%.

The plan's own centre does not meet the lock budget either. In L(z) without the VBP pole
(tt's tau_VBP of 382 ps leaves a pole near zero), a box around a = 0.275 and b = 0.014 at
N = 28, with b in proportion to N below it as the plan's bandwidth figures assume, peaks
by at most 1.42 dB and stays between f_ref/14.3 and f_ref/19.7. Its corner at a = 0.2475,
b = 0.0112 overshoots to +0.34 ns near cycle 17 and stays inside 0.25 ns only from cycle
27. Lock by cycle 25 at every corner over N = 16 to 28 needs b at N = 28 of about 0.008
with a = 0.28, or 0.006 with a = 0.27 to 0.275. These figures come from
``model.linear_step`` and ``model.sampled_response`` run on those values alone, with no
simulation.

3. Fix
======

Not fixed here. The centres follow the ring's gains from VBP and VCTRL, its stage
current and the pump ratios, which the ring's rework on other branches sets, so the six
rows are on the pending list. The lock budget and the centre's b must also be brought
together, since the centre alone leaves the lock at cycle 27 to 28. No attempt was made
on this branch.
