=======================================================
ring: the tail copy held at the load's VSD
=======================================================

1. Design
=========

The held copy below was designed on the schematic ring and then carried
into the reworked ring of the note "ring: the reworked and redrawn ring",
which is in the product. The supply step row stays on the pending list,
because the extracted ring steps by 2.20% at ff. Every figure in this note
comes from the schematic ring without wire loads unless it says otherwise.

The tails take their gate from vbnr, which is set by a copy of two load
units on VBP (MRP) feeding two tail units (MRN). In the first ring MRN was
a diode, so MRP's drain sat at vbnr (0.85 V at the tt lock point of band 0)
while the loads' drains swing down to VBP (0.73 V there). The copy then saw
a different VSD from the loads, and a supply step moved its current by a
different fraction than the loads' current.

In the held copy MRP's drain (rc) is held at VBP by a small amplifier that drives vbnr.
The amplifier has no tail. Its two PMOS devices sit with their sources at
vdd, so their VSG is the load's and their length can stay at 0.15 um, where
the PMOS threshold is lowest. MRA senses rc and feeds the mirror diode MRD,
and MRB sits on VBP and works against the mirror output MRM on vbnr. When
rc rises, MRA's current falls, vbnr rises and MRN sinks more current, so
the loop is negative. The tails still follow VBP alone, so r stays 1.

The devices of the tail copy are listed in the following table.

======  ======  ==============  =====  ====  ==================================
Device  Type    W/L (um)        Drain  Gate  Purpose
======  ======  ==============  =====  ====  ==================================
MRP     pfet    9.6/0.15, nf 4  rc     vbp   copy of two load units
MRN     nfet    19.2/0.5, nf 4  rc     vbnr  two tail units, sinks the copy
MRA     pfet    0.84/0.15       ra     rc    amplifier input on rc
MRB     pfet    0.84/0.15       vbnr   vbp   amplifier input on VBP
MRD     nfet    1.0/0.5         ra     ra    mirror diode
MRM     nfet    1.0/0.5         vbnr   ra    mirror output on vbnr
======  ======  ==============  =====  ====  ==================================

With VCTRL held at 0.756 V, the amplifier draws about 21 uA a side at tt
and 29 uA at ff, and rc sits 14 mV below VBP at tt. The offset is the
amplifier's own, from the unequal drain voltages of MRA and MRB. The ring's
ports are unchanged.

2. Loop stability
=================

The node vbnr carries every tail and tail finger gate, about 1 pF, and is
the dominant pole. The second pole is rc, where MRP's output resistance
(about 7 kohm at tt) meets the drain capacitance of MRP and MRN. MRA's width
sets the crossing frequency. At 1.2 um (with a 2 um mirror) the phase
margin fell to 43 degrees in band 0 at ss, 1.71 V, -40 C and VCTRL = 0.756 V.
At 0.6 um, vbnr averaged 66% of its final move from 0.5 to 1 ns after a
30 mV VBP step (tt, band 4, VBP = 0.76 V), against 76% at 0.84 um.

The loop was opened at MRN's gate (1 GH from vbnr, the ac source through 1 F)
in a core of biasgen, vbuf and the ring, with VCTRL held at 0.45 to 0.75 V in
steps of 0.05 V, in band 0 (fewest tail gates on vbnr) and in band 7 (most).
The results are given in the following table, each over the 14 points of a
corner.

=======================  ===========  ===========  ============  ==========
Corner                   DC gain      Crossing     Phase margin  Gain margin
=======================  ===========  ===========  ============  ==========
tt                       28 to 38     160-379 MHz  77 deg min    17.4 dB
ss, 1.71 V, -40 C        40 to 43     50-453 MHz   61 deg min    13.7 dB
ss                       20 to 40     32-369 MHz   69 deg min    15.3 dB
ff                       28 to 35     125-385 MHz  83 deg min    20.3 dB
=======================  ===========  ===========  ============  ==========

The lowest margin (61 degrees) is in band 0 at VCTRL = 0.75 V at
ss, 1.71 V, -40 C, where the copy carries only 23 uA.

A VBP step through 100 ohm was applied to the running ring, and vbnr was
averaged over 0.5 ns to remove the ring's ripple. The time to 90% of the
final vbnr move and the settling to 5% are given in the following table.

=====================  ====  =========  ========  ========  ======  =========
Corner                 Band  VBP        Step      t90       Peak    Settle 5%
=====================  ====  =========  ========  ========  ======  =========
tt, diode copy         0     0.72 V     +125 mV   0.58 ns   1.00    0.74 ns
tt                     0     0.72 V     +125 mV   0.81 ns   1.00    1.00 ns
tt                     0     0.72 V     +30 mV    0.86 ns   1.01    1.04 ns
tt                     0     0.72 V     -30 mV    0.94 ns   1.01    1.21 ns
ss, 1.71 V, -40 C      0     0.62 V     +30 mV    0.76 ns   1.05    0.88 ns
ss, 1.71 V, -40 C      0     0.62 V     -30 mV    0.97 ns   1.02    1.10 ns
ss, 1.71 V, -40 C      7     0.62 V     +30 mV    0.85 ns   1.00    6.6 ns
=====================  ====  =========  ========  ========  ======  =========

The held copy follows a kick about 0.2 ns later than the diode copy did.
In band 7 at the cold slow corner, the last 5% settles slowly. A VBP fall
is slower than a rise, because vbnr then rises on MRB's current alone.

From a supply ramp of 0 to the corner's vdd in 100 ns, with every node
started at 0 V and VBP held 1.1 V below vdd, the loop came up with rc
15 mV below VBP at tt and 7 mV below at ss, 1.71 V, -40 C.

3. Results
==========

The supply step (50 mV, VCTRL held on C1) and the kick bench were run on the
schematic before (the diode copy of the base commit) and after. The kick
bench now also prints r, the ring's gain from VBP with VBN held over its
gain per volt of VBP when VCTRL moves biasgen and vbuf, taken from
VCTRL +-20 mV about each band's kick lock point. The worst band is given in
the following table.

==========  ==========  ==========  ============  ============  ======  ======
Corner      Supply      Supply      Kick margin   Kick margin   r       r
            step        step        before        after         before  after
            before      after
==========  ==========  ==========  ============  ============  ======  ======
tt          2.57%       1.28%       0.172 V (1)   0.078 V (0)   1.004   1.003
ss          1.72%       0.97%       0.125 V (0)   0.109 V (0)   1.003   1.003
ff          3.31%       1.73%       0.203 V (0)   0.078 V (0)   1.004   1.003
ff_high_rc  3.33%       1.72%       not run       not run       none    none
==========  ==========  ==========  ============  ============  ======  ======

The band of the worst kick margin is given in parentheses, and none marks
a figure that was not run. On the schematic the supply step met its limit
of 2% at every corner run, but on the extracted trial ring, with the
resized stage, it read 0.76 to 2.19% with ff the worst, and the kick margin misses its 0.1 V in band 0 at tt and
ff. r is 1 within 0.4%
before and after, because the tails follow VBP in both copies. The stop
search steps by 15.6 mV, so each margin reads low by at most that much.
The r figure adds two bias points and four ring runs a band, and the kick
bench took 3.0 min at tt against 2.0 min without it.

With VBP held at a fixed distance below vdd and VBN fixed, the ring alone
moved by +2.30% for a 50 mV step with the diode copy and +1.06% with the
held copy (tt, band 0, VBP = vdd - 1.065 V). About 1% of the step is
therefore the ring's own, from the loads and pairs, and not from the copy
or the bias core.

4. Kick margin in band 0
========================

The lock point hardly moves, and the stop falls. The figures for band 0
are given in the following table.

======  =============  ============  ==========  ==========  ==========
Corner  VCTRL at lock  VCTRL at      Kick        Stop        Stop
        before         lock after    after       before      after
======  =============  ============  ==========  ==========  ==========
tt      0.722 V        0.733 V       0.122 V     1.036 V     0.935 V
ss      0.695 V        0.703 V       0.144 V     0.966 V     0.957 V
ff      0.838 V        0.838 V       0.098 V     1.142 V     1.017 V
======  =============  ============  ==========  ==========  ==========

Near the stop, vbnr falls below VBP (0.73 V against VBP = 0.95 V at tt),
so the diode copy ran at a larger VSD than the loads. At VBP = 0.95 V it
carried 75.5 uA against the held copy's 61.0 uA, a quarter more, while at
the lock point (VBP = 0.735 V) it carried 7% less (245 uA against 262 uA).
That extra current near the stop kept the ring running up to VBP = 1.04 V.
With the held copy and VBN at its lock value, the ring itself dies near
VBP = 0.95 V at tt (124 MHz with a decaying, one-sided swing), where the
diode copy still ran at 156 MHz with d2s toggling.

Changing the copy ratio does not help, because it moves the lock point and
the stop together. At tt, MRN at 17.28 um (tails at 1.11 of the copy) gave
a lock at 0.752 V, a stop at 0.963 V and a margin of 0.094 V, and MRN at
21.12 um (0.91) gave 0.720 V, 0.925 V and 0.078 V.

Band 0 needs its lock point 22 mV lower in VCTRL at tt (0.711 V or less)
and at ff (0.816 V or less), with today's kick and stop. From band 0's
measured gain between the preset and the lock point (-1170 MHz/V at tt,
-1310 MHz/V at ff), it must run about 26 MHz (7%) slower at tt and 29 MHz
(8%) slower at ff for the same VCTRL. This is a re-basing of band 0 (more
capacitance or less current for each unit), which belongs to the stage
sizing and must be checked against band 0's preset, now 448 MHz at ss.
The kick itself must not be cut, because a = r G k would fall with it.

A scratch netlist tried the re-basing with every stage's base tail and both
base loads cut from 2.5 to 2.3 units (tail 22.08/0.5 um, loads 5.52/0.15 um),
fingers unchanged. The kick bench results are given in the following table.

======  =========  ========  ========  ========  ==============  ===============
Corner  Band 0     Band 0    Band 0    Band 0    Band 1 margin   Band 0 preset
        VCTRL      kick      stop      margin
======  =========  ========  ========  ========  ==============  ===============
tt      0.711 V    0.128 V   0.966 V   0.125 V   0.109 V         439.8 MHz
ff      0.816 V    0.105 V   1.002 V   0.078 V   0.141 V         539.7 MHz
======  =========  ========  ========  ========  ==============  ===============

At tt the lock point fell by the predicted 22 mV and the stop rose by
31 mV, so the row is met there (0.109 V in band 1). At ff the lock point
also fell by 22 mV, but the stop fell by one search step and the kick grew
by 7 mV, so band 0 keeps 0.078 V. The fast corner therefore needs a higher
stop of the ring itself at low current in band 0 (about 1.04 V), and a
smaller base alone does not give it.

5. Runs
=======

Every run is a schematic run with ``signoff sim``, one bench at one corner.
The before runs used the ring of commit b1b65f0 (the netlist copied into
each run folder holds the diode MRN) with the kick bench of commit 019ff24,
which prints r. The after runs used commit 019ff24.
The runs are listed in the following table.

========================  ======  ==========  =================
Run                       Bench   Corner      Ring
========================  ======  ==========  =================
before_supply_tt          supply  tt          b1b65f0
before_supply_ss          supply  ss          b1b65f0
before_supply_ff          supply  ff          b1b65f0
before_supply_ff_high_rc  supply  ff_high_rc  b1b65f0
before_kick_tt_r          kick    tt          b1b65f0
before_kick_ss_r          kick    ss          b1b65f0
before_kick_ff            kick    ff          b1b65f0
after_supply_tt_clean     supply  tt          019ff24
after_supply_ss           supply  ss          019ff24
after_supply_ff           supply  ff          019ff24
after_supply_ff_high_rc   supply  ff_high_rc  019ff24
after_kick_tt             kick    tt          019ff24
after_kick_ss             kick    ss          019ff24
after_kick_ff             kick    ff          019ff24
exp_ratio090_kick_tt      kick    tt          019ff24, MRN 17.28
exp_ratio110_kick_tt      kick    tt          019ff24, MRN 21.12
exp_base230_kick_tt       kick    tt          019ff24, base 2.3
exp_base230_kick_ff       kick    ff          019ff24, base 2.3
========================  ======  ==========  =================

The crossing ff_high_rc was run with ``crossings/crossings.toml`` as the
crossings target does. The kick bench was not run at ff_high_rc or at the
other crossings. The open-loop sweeps and step responses are scratch decks
on the netlist of commit 019ff24 with the corner sections of the kit
listed directly.
