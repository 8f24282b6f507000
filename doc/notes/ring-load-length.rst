===============================================
ring: load devices at twice the minimum length
===============================================

1. Failure
==========

The symmetric loads were first drawn at L = 0.3 um, twice the minimum, to
lower their flicker noise. In a scratch run of four stages with an ideal
replica bias at tt, the ring stopped oscillating for VCTRL above 0.7 V in
every band. An operating-point run of single devices gave the reason: the
threshold of pfet_01v8 rises from 0.55 V at L = 0.15 um to 0.91 V at
L = 0.3 um (1.0 V at ff and -40 C). With VDD - VCTRL between 0.75 V and
1.35 V, a load at L = 0.3 um has almost no overdrive over much of the
range.

2. Fix
======

The loads, in the ring, the biasgen replica and vbuf, use L = 0.15 um. The
longer length for flicker noise goes to the tail (L = 0.5 um) and to the
source-coupled pair (L = 0.5 um), where the NMOS threshold does not rise
with length.
