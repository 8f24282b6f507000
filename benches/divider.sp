* divider  modulus count, first edge after reset and power

* =============================================================================
* divider.sp  Count, first edge and power of the feedback divider
* =============================================================================

* divider_setup.spice includes the models and cells and sets the .param
* value band7_top, band 7's top frequency, which the divider command measures
* first at the same corner. The test frequency is 1.3 times band 7's top. The
* low pass at 300 MHz checks the dynamic nodes and gives each N its
* clock-to-fb delay, against which the fast pass is counted.

.include divider_setup.spice

.param ftest = {1.3*band7_top}
.param flow  = 300e6
.param phase = 0
.param fin   = 700e6
.param P     = 12
.param tper  = {1/fin}
.param b0    = {P - 2*floor(P/2)}
.param b1    = {floor(P/2) - 2*floor(P/4)}
.param b2    = {floor(P/4) - 2*floor(P/8)}
.param b3    = {floor(P/8)}
.csparam ftest  = {ftest}
.csparam flow   = {flow}
.csparam fsweep = 700e6
.csparam vsup   = {vdd}

vdd  vdd     0 {vdd}
vdiv vdd_div 0 {vdd}

* -----------------------------------------------------------------------------
* Clock and reset through kit gates
* -----------------------------------------------------------------------------
* Reset falls 2.3 periods in, during the clock's high phase, so the first
* counted edge is the third rising edge of the source. The release sweep
* moves it by phase, in periods.

vsrc src 0 pulse(0 {vdd} 0 30p 30p {tper/2-30p} {tper})
xs1  src 0 0 vdd vdd s1  sky130_fd_sc_hd__inv_2
xs2  s1  0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cw_clk clk 0 5f

vrsrc rsrc 0 pwl(0 0 {(2.3+phase)*tper} 0 {(2.3+phase)*tper+50p} {vdd})
xrs   rsrc 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

vp0 p0 0 {b0*vdd}
vp1 p1 0 {b1*vdd}
vp2 p2 0 {b2*vdd}
vp3 p3 0 {b3*vdd}

xdut vdd_div 0 clk p0 p1 p2 p3 rst fb divider

* -----------------------------------------------------------------------------
* fb load: PFD and lock detector clock pins, wire to the logic
* -----------------------------------------------------------------------------

xpfd fb  0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xld1 fb  0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xld2 fb  0 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f

.control
* Values that outlive a tran are made here, in the constant plot.
let half      = vsup/2
let spread    = 0
let dlow      = 0
let dhigh     = 0
let slipbad   = 0
let m         = 0
let bad       = 0
let badlow    = 0
let dmax      = 0
let delay16   = 0
let delay28   = 0
let delay_ref = 0
let dtest     = 0
let ok        = 0
let n         = 16
let k         = 0
let tp        = 1
let tstep     = 1
let tstop     = 1

* -----------------------------------------------------------------------------
* N = 16 and 28 at 300 MHz
* -----------------------------------------------------------------------------
* The clock-to-fb delay is below one period here, so the edge count is exact.
* A failed measure keeps its old value, so each one is preset to -1.

alterparam fin = $&flow
foreach pcode 0 12
  alterparam P = $pcode
  reset
  let n = 16 + $pcode
  let tp = 1/flow
  let tstep = tp/50
  let tstop = (2.3 + 2*n + 3)*tp + 2e-9
  tran $&tstep $&tstop
  let tr = -1
  let tc = -1
  let t1 = -1
  let t2 = -1
  meas tran tr when v(rst)=$&half fall=1
  meas tran tc when v(clk)=$&half rise=1 td=$&tr
  meas tran t1 when v(fb)=$&half rise=1 td=$&tr
  meas tran t2 when v(fb)=$&half rise=2 td=$&tr
  let delay = t1 - tc - (n - 1)*tp
  let ok = 1
  if tr < 0 | tc < 0 | t1 < 0 | t2 < 0
    let ok = 0
  end
  if abs((t2 - t1)/tp - n) > 0.25 | delay < 0 | delay > tp
    let ok = 0
  end
  if ok = 0
    let badlow = badlow + 1
  end
  if n = 16
    let delay16 = delay
  else
    let delay28 = delay
  end
  echo "N $&n at 300 MHz: first edge delay $&delay s, ok $&ok"
end

* -----------------------------------------------------------------------------
* Every N at the test frequency
* -----------------------------------------------------------------------------
* The first edge is counted against the 300 MHz delay, so a slip of one cycle
* moves it by a full period.

alterparam fin = $&ftest
let k = 0
while k < 13
  alterparam P = $&k
  reset
  let n = 16 + k
  let tp = 1/ftest
  let tstep = tp/50
  let tstop = (2.3 + 2*n + 3)*tp + 2e-9
  tran $&tstep $&tstop
  let tr = -1
  let tc = -1
  let t1 = -1
  let t2 = -1
  meas tran tr when v(rst)=$&half fall=1
  meas tran tc when v(clk)=$&half rise=1 td=$&tr
  meas tran t1 when v(fb)=$&half rise=1 td=$&tr
  meas tran t2 when v(fb)=$&half rise=2 td=$&tr
  let delay_ref = delay16 + (delay28 - delay16)*k/12
  let dtest = t1 - tc - (n - 1)*tp
  let ok = 1
  if tr < 0 | tc < 0 | t1 < 0 | t2 < 0 | badlow > 0
    let ok = 0
  end
  if abs((t2 - t1)/tp - n) > 0.25 | abs(dtest - delay_ref) > tp/2
    let ok = 0
  end
  if ok = 0
    let bad = bad + 1
  else
    if dtest > dmax
      let dmax = dtest
    end
  end
  echo "N $&n at test: first edge delay $&dtest s, ok $&ok"
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Release of rst over one period at 700 MHz, N = 16 and 28, 12 phases
* -----------------------------------------------------------------------------
* Without a slip the first fb edge follows the release by (N - 1) periods plus
* the wait for the next clock edge, so over the sweep it moves within one
* period. A slipped cycle widens that spread to two.

alterparam fin = $&fsweep
let tp = 1/fsweep
let tstep = tp/50
foreach pcode 0 12
  alterparam P = $pcode
  let n = 16 + $pcode
  let dlow = 1
  let dhigh = 0
  let m = 0
  while m < 12
    let ph = m/12
    alterparam phase = $&ph
    reset
    let tstop = (2.3 + ph + n + 2)*tp + 2e-9
    tran $&tstep $&tstop
    let tr = -1
    let t1 = -1
    meas tran tr when v(rst)=$&half fall=1
    meas tran t1 when v(fb)=$&half rise=1 td=$&tr
    if tr > 0 & t1 > tr
      let delay = t1 - tr
      if delay < dlow
        let dlow = delay
      end
      if delay > dhigh
        let dhigh = delay
      end
    else
      let slipbad = slipbad + 1
    end
    let m = m + 1
  end
  if (dhigh - dlow)/tp > spread
    let spread = (dhigh - dlow)/tp
  end
  echo "N $&n release sweep: first fb edge $&dlow to $&dhigh s after release"
end
alterparam phase = 0

* -----------------------------------------------------------------------------
* Power and duty at 700 MHz, N = 28
* -----------------------------------------------------------------------------

alterparam P = 12
alterparam fin = 700e6
reset
let tp = 1/700e6
let tstep = tp/50
let tstop = (2.3 + 2*28 + 3)*tp
tran $&tstep $&tstop
let t1 = -1
let t2 = -1
let tf = -1
let iavg = 1
meas tran t1 when v(fb)=$&half rise=1
meas tran t2 when v(fb)=$&half rise=2
meas tran tf when v(fb)=$&half fall=1 td=$&t1
meas tran iavg avg i(vdiv) from=$&t1 to=$&t2
let power = -iavg*vsup*1e6
let duty = (tf - t1)/(t2 - t1)*100

let fmhz = ftest/1e6
let flmhz = flow/1e6
let dps = dmax*1e12

echo "f_test_mhz = $&fmhz"
echo "f_low_mhz = $&flmhz"
echo "miscounts = $&bad"
echo "miscounts_low = $&badlow"
if bad = 0
  echo "delay_ps = $&dps"
end
if t1 > 0 & t2 > t1 & tf > t1 & iavg < 0
  echo "power_uw = $&power"
  echo "duty_pct = $&duty"
end
if slipbad = 0
  echo "release_spread_periods = $&spread"
end
.endc

.end
