* dutymon_offset.sp  Input-referred trip points of the duty monitor
* ============================================================================
* The averager passes DC, so clk is held at a swept DC level and each flag's
* trip is read in percent of vdd, ladder and comparator mismatch included.
* ============================================================================

.param vhalf = {vdd/2}

Vdd   vdd   0  {vdd}
Ven   en    0  {vdd}
Vclk  drv   0  {0.5*vdd}
Rclk  drv   clk  1k

Xmon  vdd 0 clk en lo hi  dutymon
Clo   lo  0  10f
Chi   hi  0  10f

.dc Vclk {0.40*vdd} {0.60*vdd} {0.0001*vdd}

.meas dc vlo  WHEN v(lo)={vhalf} FALL=1
.meas dc vhi  WHEN v(hi)={vhalf} RISE=1
.meas dc trip_low_pct   PARAM='100*vlo/vdd'
.meas dc trip_high_pct  PARAM='100*vhi/vdd'
.end
