* dutymon_offset: duty monitor trips with mismatch, fed from d2s and outbuf
* ============================================================================
* dutymon_offset.sp  Duty monitor trips of one mismatch sample
* ============================================================================
* The duty must be swept, so d2s is driven by a ring-level differential clock
* of controlled duty in place of the ring. The trip is read as the duty of
* clk_out itself over the four cycles after each flag edge, so the offset of
* d2s and outbuf does not enter the figure.

.param fclk   = 400e6
.param vlow   = 0.8
.param kedge  = 8
.param rring  = 2k
.csparam vsup = {vdd}

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
Vdd      vdd      0       {vdd}
Ven      ven      0       {vdd}
Ren      ven      en      1k

* ----------------------------------------------------------------------------
* Duty schedule (fraction) and ring-level clock
* ----------------------------------------------------------------------------
* Up from 40% to 60% only, slow through each trip window (1% a microsecond).
* Mismatch moves both directions alike and the dutymon bench reads the down
* sweep, so each sample costs half as much. Both trips are read on the rising
* side of the flags' hysteresis, the higher of the two directions.
Vdn      dn       0       PWL(0 0.40  0.3u 0.40  0.5u 0.435  3.5u 0.465  3.9u 0.535  6.9u 0.565
+                             7.1u 0.60)
Btri     tri      0       V = 2*abs(time*fclk - floor(time*fclk + 0.5))
Bshape   shape    0       V = min(1, max(0, 0.5 + kedge*(v(dn) - v(tri))))
Bp       drvp     0       V = vlow + (vdd - vlow)*v(shape)
Bn       drvn     0       V = vdd - (vdd - vlow)*v(shape)
Rp       drvp     inp     {rring}
Rn       drvn     inn     {rring}
Cw_inp   inp      0       10f
Cw_inn   inn      0       10f

* ----------------------------------------------------------------------------
* Output path, its loads and the monitor
* ----------------------------------------------------------------------------
Xd2s     vdd 0 vbn inp inn clk                  d2s
Xout     vdd 0 clk clk_out                      outbuf
Xdivin   clk 0 0 vdd vdd clkb                   sky130_fd_sc_hd__inv_2
Cw_clk   clk      0       6f
Cw_clkb  clkb     0       2f
Cpin     clk_out  0       200f
Cw_out   clk_out  0       10f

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

.options method=trap
.tran 50p 7.1u 0 50p

.control
set noaskquit
run

* ============================================================================
* Flag edges, then the duty of clk_out just after each
* ============================================================================
let vh   = vsup/2
let tlu  = -1
let thu  = -1
meas tran tlu when v(lo)=$&vh fall=1
meas tran thu when v(hi)=$&vh rise=1

let trip  = vector(2)
let edges = vector(2)
let edges[0] = tlu
let edges[1] = thu
let bad   = 0
let i     = 0
let j     = 0
let start = 0
let high  = 0
let tr    = 0
let tf    = 0
let tn    = 0
while i < 2
  let start = edges[i]
  let high  = 0
  let j     = 0
  let tr    = -1
  let tn    = -1
  meas tran tr when v(clk_out)=$&vh rise=1 td=$&start
  let first = tr
  while j < 4
    let tf = -1
    let tn = -1
    meas tran tf when v(clk_out)=$&vh fall=1 td=$&tr
    meas tran tn when v(clk_out)=$&vh rise=1 td=$&tf
    if start > 0 & tr > start & tf > tr & tn > tf
      let high = high + tf - tr
    else
      let bad = 1
    end
    let tr = tn
    let j = j + 1
  end
  let trip[i] = 100*high/(tr - first)
  let i = i + 1
end

if bad = 0
  let trip_low  = trip[0]
  let trip_high = trip[1]
  echo "trip_low_pct = $&trip_low"
  echo "trip_high_pct = $&trip_high"
else
  echo "dutymon_offset: a flag or a clk_out edge after it is missing"
end
.endc
.end
