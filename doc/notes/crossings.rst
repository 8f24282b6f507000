==================================================
Block benches at the corner crossings
==================================================

1. Runs
=======

The three sign-off corners pair slow transistors with a hot, low supply
and high passives, and fast transistors with a cold, high supply and low
passives. The crossings below pair them the other way. They are added as
corners by ``crossings/crossings.toml``, which includes the sign-off
configuration, and ``make crossings`` runs each block's short bench at one
crossing at a time with ``signoff sim`` (``-j 1``, ``--samples 0``, at
most four runs at once). The crossings are given in the following table.

.. table:: Crossing corners

   ==============  =========  =======  ======  =====  =====
   Crossing        Process    VDD      Temp    Res    Cap
   ==============  =========  =======  ======  =====  =====
   slow_cold       ss         1.71 V   -40 C   high   high
   fast_hot_low    ff         1.71 V   125 C   low    low
   ss_low_rc       ss         1.71 V   125 C   low    low
   ff_high_rc      ff         1.89 V   -40 C   high   high
   ==============  =========  =======  ======  =====  =====

Every figure in sections 2 to 4 comes from ``make crossings`` started on commit
97099ae, before biasgen and d2s were rebuilt (section 5 gives the runs on the rebuilt cells), with the drawn ring extracted (capacitance only) and the other
blocks from their schematics. Each log names the commit at which its run
started, and the commits after 97099ae change only documents, plot titles
and the pending list. ``--corner``
replaces each row's own corners, so rows written for one corner (for
example ``band7_top_slow`` or ``d2s_top_band0_fast``) are judged at every
crossing. The tables give the row of the matching process. The crossings
of the schematic ring, made before the pumps moved to the ring's finger
base, are in the history of this note.

2. Results
==========

The rows judged at the crossings are given in the following table. A dash
marks a run that printed no figure.

.. table:: Rows at the crossings (extracted ring)

   ===============  ==================  ==========  ===========  ============ ===========  ===========
   Bench            Row                 Limit       slow_cold    fast_hot_low ss_low_rc    ff_high_rc
   ===============  ==================  ==========  ===========  ============ ===========  ===========
   tuning           band_low            max 400     --           248.9 MHz    227.0 MHz    245.4 MHz
   tuning           band_high           min 700     --           1219 MHz     892 MHz      1343 MHz
   tuning           band_overlap        min 10      --           86.0 %       76.8 %       84.0 %
   biasgen_dc       replica_error       max 10      228.9 mV     9.96 mV      8.22 mV      9.00 mV
   biasgen_dc       vbp_error           max 10      187.5 mV     8.18 mV      7.12 mV      8.99 mV
   biasgen_dc       startup_off         max 0       1            0            0            0
   biasgen_startup  bias_settling       max 320     341.3 ns     96.2 ns      98.7 ns      98.9 ns
   biasgen_startup  bias_dc_value       max 2       0.08 %       0.30 %       0.22 %       0.23 %
   biasgen_startup  bias_clock_running  min 20      21           83           55           73.5
   supply           supply_step         max 2       --           1.74 %       1.81 %       3.55 %
   pump             pump_x_high         max 0.0037  0.00323      0.00334      0.00339      0.00338
   pump             pump_y_high         max 0.40    0.364        0.423        0.389        0.373
   pump             pump_power          max 3       0.48 mW      3.40 mW      2.14 mW      2.81 mW
   d2s_range        d2s_top band 0      see text    0 V          1.08 V       0.84 V       1.06 V
   d2s_range        d2s_top band 7      see text    0.73 V       1.29 V       1.02 V       1.20 V
   dutymon          duty_monitor_low    44 to 46    46.12 %      45.52 %      45.61 %      45.68 %
   dutymon          duty_monitor_high   54 to 56    55.75 %      55.49 %      55.57 %      55.69 %
   divider          divider_count       max 0       0            0            0            0
   divider          divider_release     max 1       0.917        0.916        0.917        0.917
   divider          divider_power       max 2000    138 uW       153 uW       147 uW       173 uW
   ===============  ==================  ==========  ===========  ============ ===========  ===========

The d2s rows ask 1.10 V at ss, 1.08 V at tt and 1.05 V at ff. pump_x_low
and pump_y_low are met at every crossing (x at least 0.00297, y at least
0.330). The divider counts every N at 1.3 times band 7's top of its own
run, which at slow_cold is only 675 MHz, since band 7 reaches 519 MHz there.

3. slow_cold
============

The drawn ring makes this crossing worse than on the schematic. With the
threshold of both device types at its highest, the replica bias saturates
near VBP 0.77 V, the ring stops above VCTRL of 0.55 V in band 0 and 0.75 V
in band 7, and band 7 reaches only 534 MHz at VCTRL 0.45 V, the bottom of
the sweep (703 MHz on the schematic ring). Band 0 does not oscillate at
any point, so the tuning post stops with "a band in which the ring never
oscillated" and no tuning row has a figure. The ring's tuning points, read
from the post log, are given in the following table.

.. table:: Ring frequency at slow_cold, tuning bench, post log

   ========  ===========  ===========  ===========  ===========
   Band      0.450 V      0.552 V      0.654 V      0.756 V
   ========  ===========  ===========  ===========  ===========
   0         stopped      stopped      stopped      stopped
   4         414 MHz      279 MHz      stopped      stopped
   7         534 MHz      361 MHz      217 MHz      stopped
   ========  ===========  ===========  ===========  ===========

The bias settles in 341 ns, over the 320 ns row (210 ns on the schematic
ring). The drawn ring is the only change from the schematic run, and no
run has yet separated which of its loads slows the bias. The supply bench
holds VCTRL at a fixed point where the ring has stopped, so it prints no
shift, and the low trip of the duty monitor is 46.12% against 46%. The
range at low supply and cold needs more headroom in the replica and the
ring's tails before it holds here.

4. The other crossings
======================

At fast_hot_low cp2's y reaches 0.423 and the pumps draw 3.40 mW, over
their 0.40 and 3 mW rows. Both figures are met at every sign-off corner,
and no run has yet found which of the pumps' branches grows at the hot, low
supply. At ss_low_rc
the extracted ring and d2s stop at VBP 0.84 V in band 0 and 1.02 V in band
7, as at ss. At ff_high_rc a 50 mV supply step moves the frequency by
3.55%, as at ff, because the ring's VBP mirror is open loop.

5. Rebuilt bias core and d2s
============================

biasgen's two-stage tail-less amplifier and latched start-up, and d2s
biased from VBN, were run at the crossings with ``make`` on the crossing
logs of biasgen_dc, biasgen_startup, bias_noise, d2s_range, duty, kick and
tuning. The logs name commits 7d762ad and ead2e74, which differ from each
other only in documents. The ring is the same extracted ring as in sections
2 to 4. The rows are given in the following table.

.. table:: Rows at the crossings on the rebuilt bias core and d2s (extracted ring)

   ===============  ==================  ==========  ===========  ============  ===========  ===========
   Bench            Row                 Limit       slow_cold    fast_hot_low  ss_low_rc    ff_high_rc
   ===============  ==================  ==========  ===========  ============  ===========  ===========
   biasgen_dc       replica_error       max 10      0.33 mV      2.40 mV       1.03 mV      1.25 mV
   biasgen_dc       vbp_error           max 10      7.62 mV      5.61 mV       5.75 mV      7.94 mV
   biasgen_dc       startup_off         max 0       0            0             0            0
   biasgen_dc       biasgen_saturation  min 0.1     0.228 V      0.068 V       0.141 V      0.191 V
   biasgen_startup  bias_settling       max 320     126.1 ns     88.1 ns       92.4 ns      91.1 ns
   biasgen_startup  bias_dc_value       max 2       0.08 %       0.33 %        0.23 %       0.25 %
   biasgen_startup  bias_clock_running  min 20      21.5         83.5          56           73
   bias_noise       vbp_noise_window    max 20      191.6 nV     81.7 nV       70.1 nV      70.8 nV
   d2s_range        d2s_top band 0      see text    --           1.081 V       0.841 V      1.055 V
   d2s_range        d2s_top band 7      see text    0.731 V      1.291 V       1.021 V      1.195 V
   duty             output_power        max 5       --           1.72 mW       1.53 mW      1.68 mW
   kick             kick_margin         min 0.1     --           0.188 V       0.141 V      0.250 V
   tuning           band_low            max 400     --           246.6 MHz     226.9 MHz    245.4 MHz
   tuning           band_high           min 700     --           1228 MHz      898 MHz      1349 MHz
   tuning           band_overlap        min 10      --           86.5 %        77.3 %       84.2 %
   ===============  ==================  ==========  ===========  ============  ===========  ===========

The bias noise is in nV/rtHz at 1 MHz. Every d2s_range run stopped the converter at exactly the
ring's own stop, and at slow_cold in band 0 the ring did not swing at the
preset VBP of 0.611 V, so neither stop exists there. The duty bench
printed duty from 49.89 to 50.84% on its nominal run at the three other
crossings and no figure at slow_cold, where no band reaches 700 MHz. The
kick bench stopped at slow_cold because band 0 does not toggle d2s at the
preset, again because the ring does not oscillate there.

At slow_cold the replica now follows VCTRL within 0.33 mV over the whole
window and the bias settles in 126 ns (341 ns and a 229 mV replica error
before), so the bias is no longer what limits this crossing. Band 7 reaches
538.6 MHz at VCTRL 0.45 V and band 0 still never oscillates (tuning post
log), with VBP within 15 mV of VCTRL at every point, so the range at
slow_cold is set by the ring. The VBP noise is worst at the window's top at
slow_cold (VCTRL 0.96 V, band 0), where the amplifier's inputs have only
0.75 V of VSG at -40 C and its gain has fallen. At fast_hot_low the
amplifier's output device MO leaves saturation by 0.068 V margin at VCTRL
0.45 V, where VBN reaches 1.24 V.

6. Reworked ring
================

The reworked and redrawn ring (note on the reworked ring) was run at the
crossings with ``make crossings``, which now also runs the model bench at
each crossing. The logs name commits 556bd43 to ad7094f, which differ from
each other only in documents and plots. The ring is extracted and the other
blocks come from their schematics. The rows are given in the following
table.

.. table:: Rows at the crossings on the reworked ring (extracted ring)

   ===============  ==================  ==========  ===========  ============  ===========  ===========
   Bench            Row                 Limit       slow_cold    fast_hot_low  ss_low_rc    ff_high_rc
   ===============  ==================  ==========  ===========  ============  ===========  ===========
   tuning           band_low            max 400     --           278.7 MHz     268.1 MHz    289.0 MHz
   tuning           band_high           min 700     --           2020 MHz      1424 MHz     2099 MHz
   tuning           band_overlap        min 10      --           83.6 %        88.0 %       82.7 %
   biasgen_dc       replica_error       max 10      0.33 mV      2.40 mV       1.03 mV      1.25 mV
   biasgen_dc       vbp_error           max 10      7.15 mV      5.37 mV       6.92 mV      6.39 mV
   biasgen_dc       biasgen_saturation  min 0.1     0.228 V      0.068 V       0.141 V      0.191 V
   biasgen_startup  bias_settling       max 320     127.4 ns     87.8 ns       91.9 ns      90.7 ns
   biasgen_startup  bias_clock_running  min 20      32.5         123.5         80           108.5
   bias_noise       vbp_noise_window    max 20      185.7 nV     80.2 nV       68.4 nV      68.6 nV
   supply           supply_step         max 2       --           1.15 %        0.75 %       2.17 %
   pump             pump_x_low          min 0.0027  0.00289      0.00307       0.00308      0.00312
   pump             pump_y_high         max 0.40    0.350        0.426         0.389        0.360
   pump             pump_power          max 3       0.48 mW      3.39 mW       2.14 mW      2.81 mW
   kick             kick_margin         min 0.1     --           0.250 V       0.266 V      0.203 V
   kick             ring_vbp_share      min 0.9     --           1.003         1.002        1.005
   d2s_range        d2s_top band 0      see text    0.741 V      1.271 V       1.101 V      1.105 V
   d2s_range        d2s_top band 7      see text    0.821 V      1.291 V       1.171 V      1.165 V
   duty             output_power        max 5       1.54 mW      2.18 mW       1.67 mW      2.01 mW
   dutymon          duty_monitor_low    44 to 46    45.88 %      45.62 %       45.50 %      45.99 %
   dutymon          duty_monitor_high   54 to 56    55.89 %      55.60 %       55.63 %      55.46 %
   divider          divider_count       max 0       0            0             0            0
   divider          divider_power       max 2000    138 uW       153 uW        147 uW       173 uW
   model            bandwidth_high      min 12      --           --            13.99        15.01
   model            bandwidth_low       max 30      --           --            24.30        33.91
   model            peaking             max 2       --           --            2.81 dB      12.38 dB
   model            model_box_lock      max 25      --           --            37           --
   ===============  ==================  ==========  ===========  ============  ===========  ===========

The bias noise is in nV/rtHz at 1 MHz. pump_x_high and pump_y_low are met
at every crossing (x at most 0.00337, y at least 0.328), and so are
startup_off, bias_dc_value, divider_count_low, divider_release and
divider_test_frequency.

At slow_cold band 7 now reaches 815.3 MHz at VCTRL 0.45 V (538.6 MHz on
the former ring), against the 770 MHz that the plan asks there. Band 0
runs only at VCTRL 0.45 V (275.5 MHz) above the tuning bench's floor of
about 230 MHz, so the tuning post stops with "a band whose span is a single
frequency" and prints no row. The model bench stops there for the same
reason ("band 0 oscillates at fewer than two VCTRL points"), the kick
bench because band 0 does not reach 364 MHz within 5 steps, and the supply
bench because its hold point leaves the ring stopped. The duty bench found
400 and 700 MHz in band 7 there (VCTRL 0.625 and 0.492 V, duty 48.9 to
49.5 % on its nominal run), and the d2s and ring stops lie at VBP 0.741 V
(band 0) and 0.821 V (band 7).

At fast_hot_low the model bench stopped, because in band 4 d2s still
toggles at 136 MHz at the top of the fit's stop ramp (VBP 1.26 V); the
d2s_range bench found that stop at 1.271 V. cp2's y and the pumps' power
miss there as on the former ring (0.426 and 3.39 mW). At ss_low_rc the
model peaks by 2.81 dB and the gain box's latest lock is cycle 37 (band 0,
N = 21, VCTRL 0.458 V, a = 0.166, b = 0.0097). At ff_high_rc the model
peaks by 12.38 dB, the bandwidth reaches fref/33.9, and 78 corners of the
gain box are still unlocked after 40 cycles, as at ff, because the lock
points of bands 4 to 7 lie near the top of their windows. The supply step
there is 2.17 %.

6.1 Model bench with the settled gain from VBP
----------------------------------------------

The model bench was run again at the four crossings on commit ab4def6
(``make build/crossings/model/<crossing>.log``), after its fit began to
read the ring's gain from VBP once the held tail copy settles, its stop
ramp to run up to 0.35 V below VDD, and vbuf was widened to 0.66 of a ring
stage (model kvbp settling note). The other benches of the table above were
not run again on that commit. The rows are given in the following table,
and they replace the model lines of the table above.

.. table:: Model bench at the crossings, settled gain, vbuf 0.66 (model on the extracted ring)

   ========================  ==========  ===========  ============  ===========  ===========
   Row                       Limit       slow_cold    fast_hot_low  ss_low_rc    ff_high_rc
   ========================  ==========  ===========  ============  ===========  ===========
   cold_start                max 10 us   --           10.41 us      7.29 us      8.81 us
   relock                    max 2 us    --           0.84 us       0.84 us      0.72 us
   bandwidth_high            min 12      --           13.25         11.95        14.60
   bandwidth_low             max 30      --           24.01         23.72        19.51
   peaking                   max 2 dB    --           2.15 dB       2.60 dB      1.51 dB
   model_box_lock            max 25      --           38            37           34
   model_box_peaking         max 1.6 dB  --           2.41 dB       2.94 dB      1.98 dB
   model_box_bandwidth_high  min 14      --           11.89         11.13        13.65
   model_box_bandwidth_low   max 25      --           26.64         26.23        23.13
   model_a_hold              max 10 %    --           6.75 %        7.18 %       8.07 %
   model_b_hold              max 20 %    --           14.02 %       10.42 %      11.08 %
   ========================  ==========  ===========  ============  ===========  ===========

At fast_hot_low the bench now runs through; the band 4 stop lies inside the
higher ramp. Its peaking and the box's latest lock lie in band 0 at N = 27
and 28 near VCTRL 0.52 to 0.55 V (a = 0.16 to 0.17), and the cold start
takes 10.41 us. At ss_low_rc the least bandwidth ratio is fref/11.95 in
band 7 at N = 16 (VCTRL 0.909 V, a = 0.354), and the peaking of 2.60 dB lies
at the replica floor in band 1 at N = 27 (a = 0.153). No crossing locks by
cycle 30 at every corner of the gain box: the latest locks are cycles 38, 37
and 34, each at a box corner near the replica floor (a = 0.17 to 0.19 at
the box's centre less 10%). At slow_cold the fit stops in band 0's stop
ramp, where d2s gives a single edge at the ramp's start (the ring barely
runs at VCTRL 0.45 V there), so the bench prints no row.

7. Benches not run
==================

The pfd, duty's mismatch samples, dutymon_offset, loopgain, loop, logic and
jitter benches are not part of the crossings, so the transistor loop itself
was not run at any crossing. Mismatch samples were left out
(``--samples 0``). Sections 2 to 5 were run on the former ring.
