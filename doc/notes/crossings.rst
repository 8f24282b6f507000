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

Every figure in this note is from the schematic with estimated wire
loads, on commit 4208d7d of the merged core, d2s and pumps. The commits
after it change only the Makefile and this note. ``--corner`` replaces
each row's own corners, so rows written for one corner (for example
``band7_top_slow`` or ``d2s_top_band0_fast``) are judged at every
crossing. The tables give the row of the matching process and leave out
the typical one.

2. slow_cold
============

The replica bias runs out of headroom at this crossing. With the
threshold of both device types at its highest, VBP stops following VCTRL
near 0.77 V, and the ring stops in every band above VCTRL of about 0.55 V
(band 0) to 0.65 V (band 7). Band 7 gives 703 MHz only at VCTRL = 0.45 V,
the bottom of the tuning sweep, so the range has no margin left at its
top. The ring's tuning points were read from the post log of the tuning
bench and are given in the following table.

.. table:: Ring frequency at slow_cold, tuning bench, post log

   ========  ===========  ===========  ===========  ===========
   Band      0.450 V      0.552 V      0.654 V      0.756 V
   ========  ===========  ===========  ===========  ===========
   0         291 MHz      stopped      stopped      stopped
   4         555 MHz      378 MHz      218 MHz      stopped
   7         703 MHz      478 MHz      280 MHz      stopped
   ========  ===========  ===========  ===========  ===========

The rows judged at slow_cold are given in the following table.

.. table:: Rows at slow_cold (schematic)

   ===============  =======================  ============  ==========  ============
   Bench            Row                      Figure        Limit       Result
   ===============  =======================  ============  ==========  ============
   tuning           band_low, band_high,     none          see rows    not measured
                    band_overlap and the
                    own tuning rows
   biasgen_dc       replica_error            228.9 mV      max 10      missed
   biasgen_dc       vbp_error                187.5 mV      max 10      missed
   biasgen_dc       startup_off              1             max 0       missed
   biasgen_startup  bias_settling            209.9 ns      max 320     met
   biasgen_startup  bias_dc_value            0.10 %        max 2       met
   biasgen_startup  bias_clock_running       35            min 20      met
   supply           supply_step              none          max 2 %     not measured
   pump             pump_x_low               0.00354       min 0.0027  met
   pump             pump_x_high              0.00475       max 0.0037  missed
   pump             pump_y_low               0.791         min 0.47    met
   pump             pump_y_high              0.956         max 0.63    missed
   pump             pump_power               0.83 mW       max 3       met
   d2s_range        d2s_top_band0_slow       0.62 V        min 1.10    missed
   d2s_range        d2s_top_band7_slow       0.73 V        min 1.10    missed
   dutymon          duty_monitor_low         46.12 %       44 to 46    missed
   dutymon          duty_monitor_high        55.75 %       54 to 56    met
   divider          divider_count            0             max 0       met
   divider          divider_count_low        0             max 0       met
   divider          divider_test_frequency   1.30          min 1.3     met
   divider          divider_release          0.917         max 1       met
   divider          divider_power            138.3 uW      max 2000    met
   ===============  =======================  ============  ==========  ============

The tuning bench's post stopped with "a band whose span is a single
frequency" because band 0 runs at one point only, so no tuning row has a
figure. The supply bench holds VCTRL at 0.756 V in band 4, where the ring
runs at 123 MHz before the step, and its second count of 20 cycles finds
no edges after it, so the bench printed no shift. Both errors of
biasgen_dc are taken at the top of its 0.45 V to 0.95 V window, where the
replica has saturated, and the start-up sense stays on there. At the
preset VCTRL of 0.557 V biasgen starts and settles within its rows.

The duty monitor prints each trip point twice (45.26% and 46.12% for the
low trip), and the row takes the worse of the two.

The divider bench measured band 7's top at 688 MHz in its own run, below
700 MHz, and counted correctly at 895 MHz (1.3 times that top).

3. fast_hot_low
===============

The rows judged at fast_hot_low are given in the following table.

.. table:: Rows at fast_hot_low (schematic)

   ===============  =======================  ============  ==========  ============
   Bench            Row                      Figure        Limit       Result
   ===============  =======================  ============  ==========  ============
   tuning           band_low                 324.0 MHz     max 400     met
   tuning           band_high                1495.1 MHz    min 700     met
   tuning           band_overlap             84.9 %        min 10      met
   tuning           band0_bottom_fast        324.0 MHz     max 360     met
   tuning           band_start_fast_end      0             max 0       met
   biasgen_dc       replica_error            9.96 mV       max 10      met
   biasgen_dc       vbp_error                8.18 mV       max 10      met
   biasgen_dc       startup_off              0             max 0       met
   biasgen_startup  bias_settling            91.2 ns       max 320     met
   biasgen_startup  bias_dc_value            0.32 %        max 2       met
   biasgen_startup  bias_clock_running       108.5         min 20      met
   supply           supply_step              1.80 %        max 2       met
   pump             pump_x_low               0.00423       min 0.0027  met
   pump             pump_x_high              0.00746       max 0.0037  missed
   pump             pump_y_low               0.500         min 0.47    met
   pump             pump_y_high              0.914         max 0.63    missed
   pump             pump_power               6.14 mW       max 3       missed
   d2s_range        d2s_top_band0_fast       1.21 V        min 1.05    met
   d2s_range        d2s_top_band7_fast       1.29 V        min 1.05    met
   dutymon          duty_monitor_low         45.52 %       44 to 46    met
   dutymon          duty_monitor_high        55.49 %       54 to 56    met
   ===============  =======================  ============  ==========  ============

The replica error of 9.96 mV is within 0.05 mV of its limit.

4. ss_low_rc
============

The rows judged at ss_low_rc are given in the following table.

.. table:: Rows at ss_low_rc (schematic)

   ===============  =======================  ============  ==========  ============
   Bench            Row                      Figure        Limit       Result
   ===============  =======================  ============  ==========  ============
   tuning           band_low                 298.6 MHz     max 400     met
   tuning           band_high                1130.2 MHz    min 700     met
   tuning           band_overlap             87.4 %        min 10      met
   tuning           band7_top_slow           1130.2 MHz    min 770     met
   tuning           band_start_fast_end      0             max 0       met
   biasgen_dc       replica_error            8.22 mV       max 10      met
   biasgen_dc       vbp_error                7.12 mV       max 10      met
   biasgen_dc       startup_off              0             max 0       met
   biasgen_startup  bias_settling            91.8 ns       max 320     met
   biasgen_startup  bias_dc_value            0.23 %        max 2       met
   biasgen_startup  bias_clock_running       77            min 20      met
   supply           supply_step              1.82 %        max 2       met
   pump             pump_x_low               0.00409       min 0.0027  met
   pump             pump_x_high              0.00619       max 0.0037  missed
   pump             pump_y_low               0.554         min 0.47    met
   pump             pump_y_high              0.913         max 0.63    missed
   pump             pump_power               3.82 mW       max 3       missed
   d2s_range        d2s_top_band0_slow       0.96 V        min 1.10    missed
   d2s_range        d2s_top_band7_slow       1.10 V        min 1.10    met
   dutymon          duty_monitor_low         45.61 %       44 to 46    met
   dutymon          duty_monitor_high        55.57 %       54 to 56    met
   ===============  =======================  ============  ==========  ============

5. ff_high_rc
=============

The rows judged at ff_high_rc are given in the following table.

.. table:: Rows at ff_high_rc (schematic)

   ===============  =======================  ============  ==========  ============
   Bench            Row                      Figure        Limit       Result
   ===============  =======================  ============  ==========  ============
   tuning           band_low                 330.8 MHz     max 400     met
   tuning           band_high                1644.9 MHz    min 700     met
   tuning           band_overlap             95.2 %        min 10      met
   tuning           band0_bottom_fast        330.8 MHz     max 360     met
   tuning           band_start_fast_end      0             max 0       met
   biasgen_dc       replica_error            9.00 mV       max 10      met
   biasgen_dc       vbp_error                8.99 mV       max 10      met
   biasgen_dc       startup_off              0             max 0       met
   biasgen_startup  bias_settling            90.2 ns       max 320     met
   biasgen_startup  bias_dc_value            0.24 %        max 2       met
   biasgen_startup  bias_clock_running       101.5         min 20      met
   supply           supply_step              3.50 %        max 2       missed
   pump             pump_x_low               0.00420       min 0.0027  met
   pump             pump_x_high              0.00588       max 0.0037  missed
   pump             pump_y_low               0.705         min 0.47    met
   pump             pump_y_high              0.952         max 0.63    missed
   pump             pump_power               5.24 mW       max 3       missed
   d2s_range        d2s_top_band0_fast       1.10 V        min 1.05    met
   d2s_range        d2s_top_band7_fast       1.21 V        min 1.05    met
   dutymon          duty_monitor_low         45.68 %       44 to 46    met
   dutymon          duty_monitor_high        55.69 %       54 to 56    met
   ===============  =======================  ============  ==========  ============

The supply step moves the frequency by 3.50% at 761 MHz, against 1.80% and
1.82% at the two crossings with low passives.

6. Benches not run
==================

The divider bench (a command bench of about 10 minutes a run) was run at
slow_cold only, because the short benches took the time available. The
pfd, kick, duty, dutymon_offset, loopgain, loop, model and logic benches
were not part of this run. Mismatch samples were left out (``--samples
0``).

7. Open results
===============

The slow_cold crossing stops the core. Band 7 reaches 700 MHz only at the
bottom of the tuning sweep, the ring stops above VCTRL of 0.55 V to 0.65 V,
and d2s follows the ring only up to VBP = 0.62 V (band 0) and 0.73 V
(band 7). The supply bench cannot measure there at its fixed hold point.
The replica's headroom at low supply and cold must be mended before the
range holds at this crossing.

The low trip of the duty monitor at slow_cold is 46.12% against 46%.

At ss_low_rc the d2s stop in band 0 is 0.96 V against 1.10 V, and band 7
stands exactly at its limit. The supply step at ff_high_rc is 3.50%
against 2%.

The pump misses pump_y_high by about 50% at every crossing (0.91 to 0.96
against 0.63), and pump_x_high by 28% to 100%. The same commit misses both
rows at tt as well (pump bench, tt, schematic: x up to 0.00578, y up to
0.931, 4.04 mW), so these misses are not caused by the crossings.
