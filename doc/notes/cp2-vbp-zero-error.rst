==============================================
cp2: VBP disturbance at zero phase error
==============================================

1. Failure
==========

In the locked loop VBP moves by 45 mV to 50 mV peak to peak over the last
reference cycles at tt, against the project's 20 mV (vbp_ripple row, loop
testbench). cp2 disturbs VBP in every cycle even at zero phase error.

2. Figure
=========

The pfd testbench now gives VBP's peak-to-peak over the 9 ns after the
reference edge in each of its cp2 runs (vbuf holds VBP, cp2 drives it
through its sense source). The figure at zero phase error is
vbp_zero_pp_mv, the worst of band 4 and of bands 0 and 7 over the lock
window, with one figure for each point. It has no row, because its worst is
above the 20 mV of the vbp_ripple row at every corner. The values are given
in the following table (pfd testbench through signoff, schematic, in mV).

==============================  ========  ========  ========
Point                           tt        ss        ff
==============================  ========  ========  ========
band 4, 0.75 V                  25.6      30.2      24.3
band 0, 0.45 V                  41.7      37.9      43.2
band 0, top of the window       34.7      36.0      34.8
band 7, 0.45 V                  19.1      21.8      21.9
band 7, top of the window       25.3      25.0      23.6
==============================  ========  ========  ========

The worst point at ss is band 0 in the middle of the window (37.9 mV).

3. Cause
========

A run of the testbench's zero-error point in band 0 at 0.45 V (tt, sign-off
header and start-up options, schematic) shows its largest spike at the
start of each pulse pair. up and dn cross mid supply 9 ps apart (up first), and
about 40 ps later cp2 sends 145 uA into VBP and then draws 111 uA out of
it. VBP rises by 32 mV at 12.62 ns and falls 10 mV below its rest at
12.74 ns. The end of the pulse pair gives a second spike (+20 mV, -5 mV),
and from 13.6 ns VBP stays within 0.2 mV of its rest.

The up arm hands over (su crossing sub) 6 ps before the dn arm (sdb
crossing sd), which alone would pull VBP down first. VBP rises first, so
the spike more likely comes through the switches' gate overlap on out,
where su rises fast through its strong pull-up while sdb falls slowly
through its weak pull-down. This was not verified. Widening the four driver
pull-downs from 0.42 um to 2 um (same run) left the peak-to-peak at 41 mV
and only moved the spike. The net charge per cycle (2 fC) is small against
the charge of this spike (145 uA for about 40 ps, or 6 fC), so the
cp2_charge row does not see it.
