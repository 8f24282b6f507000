* dutymon.sp  Trip points of the duty monitor on a swept 400 MHz clock
* ============================================================================
* The clock's duty follows the control voltage dn (duty as a fraction), slowly
* through each trip window and quickly elsewhere, up from 40% to 60% and back.
* Its edges are linear ramps of equal length, so the mean of clk is exactly
* dn times vdd.
* ============================================================================

.param fclk  = 400e6
.param kedge = 8
.param vhalf = {vdd/2}

Vdd   vdd   0  {vdd}
Ven   ven   0  {vdd}
Ren   ven   en  1k

* ----------------------------------------------------------------------------
* Duty schedule (fraction) and clock
* ----------------------------------------------------------------------------
Vdn   dn    0  PWL(0 0.40  0.3u 0.40  0.5u 0.435  3.5u 0.465  3.9u 0.535  6.9u 0.565
+                7.1u 0.60  7.4u 0.60  7.6u 0.565  10.6u 0.535  11.0u 0.465
+                14.0u 0.435  14.2u 0.40)
Btri  tri   0  V = 2*abs(time*fclk - floor(time*fclk + 0.5))
Bclk  drv   0  V = vdd*min(1, max(0, 0.5 + kedge*(v(dn) - v(tri))))
Rclk  drv   clk  200
Cclk  clk   0    20f

* ----------------------------------------------------------------------------
* Monitor and flag loads
* ----------------------------------------------------------------------------
Xmon  vdd 0 clk en lo hi  dutymon
Clo   lo  0  10f
Chi   hi  0  10f

.options method=trap
.tran 50p 14.2u 0 50p

* The flags settle once after the start, so the down sweep takes the last edge.
.control
run

let vh = v(vdd)[0]/2
meas tran d_lo_up    find v(dn) when v(lo)=$&vh fall=1
meas tran d_hi_up    find v(dn) when v(hi)=$&vh rise=1
meas tran d_hi_down  find v(dn) when v(hi)=$&vh fall=last
meas tran d_lo_down  find v(dn) when v(lo)=$&vh rise=last

let trip_low_up    = 100*d_lo_up
let trip_low_down  = 100*d_lo_down
let trip_high_up   = 100*d_hi_up
let trip_high_down = 100*d_hi_down
echo "trip_low_pct = $&trip_low_up"
echo "trip_low_pct = $&trip_low_down"
echo "trip_high_pct = $&trip_high_up"
echo "trip_high_pct = $&trip_high_down"
.endc
.end
