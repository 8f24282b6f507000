* dutymon_dc: static trips of the duty monitor's ladder and comparators
* ============================================================================
* dutymon_dc.sp  Duty monitor flags against a DC level at its input
* ============================================================================
* clk_out swings rail to rail, so its average is the duty times VDD. A DC
* level in its place, held through outbuf's output resistance, gives the
* trips of the ladder and the comparators alone, without the clock's ripple
* or the averager's lag. The dutymon bench judges the whole path.

.param rout   = 200
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supply, enable and input level
* ----------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Ven      ven      0       {vdd}
Ren      ven      en      1k
Vlevel   level    0       0
Rout     level    clk_out {rout}
Cpin     clk_out  0       200f

* ----------------------------------------------------------------------------
* Idle output path
* ----------------------------------------------------------------------------
* Each seed draws its mismatch in the order of the instances, so d2s, outbuf
* and the divider's inverter stand first and idle, as in the clocked decks.
* The monitor then gets the same devices for a seed as in dutymon_offset.
Vidle    idle     0       0.8
Xd2s     vdd 0 vbn vdd idle clk                 d2s
Xout     vdd 0 clk clk_idle                     outbuf
Xdivin   clk 0 0 vdd vdd clkb                   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Monitor
* ----------------------------------------------------------------------------
Xmon     vdd 0 clk_out en lo hi                 dutymon
Cw_lo    lo       0       10f
Cw_hi    hi       0       10f

* ----------------------------------------------------------------------------
* Bias for d2s
* ----------------------------------------------------------------------------
* biasgen stands last so that the seeds draw d2s, outbuf and the monitor in
* the same order in the three duty monitor decks.
Vctl     vctl_src 0       {vdd*5/14}
Rctl     vctl_src vctrl   1k
Vband2   band2    0       {vdd}
Xbias    vdd 0 vctrl vbn 0 0 band2              biasgen
Cw_vbn   vbn      0       10f

.control
set noaskquit

* ngspice steps gmin at every point at ff, so the sweep holds 400 points, 0.04%
* of VDD apart, from 42 to 58%. The swapped-taps fault still trips inside it.
let step = vsup/2500
let lower = 0.42*vsup
let upper = 0.58*vsup
dc vlevel $&lower $&upper $&step

* ============================================================================
* Level at which each flag changes, as a share of VDD
* ============================================================================
let vh = vsup/2
meas dc vlo when v(lo)=$&vh fall=1
meas dc vhi when v(hi)=$&vh rise=1
let trip_low  = 100*vlo/vsup
let trip_high = 100*vhi/vsup
echo "trip_low_pct = $&trip_low"
echo "trip_high_pct = $&trip_high"
.endc
.end
