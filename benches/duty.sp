* duty: output duty cycle and power of d2s and outbuf on the ring
* ============================================================================
* duty.sp  Output duty and power at the 400 and 700 MHz points
* ============================================================================

.param vc    = 0.8
.param bit0  = 0
.param bit1  = 0
.param bit2  = 0
.csparam vsup  = {vdd}
.csparam vlow  = 0.45
.csparam vtop  = {vdd-0.75}

* ----------------------------------------------------------------------------
* Supplies, control voltage and band code
* ----------------------------------------------------------------------------
Vdd      vdd       0         {vdd}
Vsout    vdd       vdd_out   0

Vctl     vctl_src  0         {vc}
Rctl     vctl_src  vctrl     1k

Vbit0    bit0_src  0         {bit0*vdd}
Vbit1    bit1_src  0         {bit1*vdd}
Vbit2    bit2_src  0         {bit2*vdd}
Rbit0    bit0_src  band0     1k
Rbit1    bit1_src  band1     1k
Rbit2    bit2_src  band2     1k

* ----------------------------------------------------------------------------
* Oscillator core
* ----------------------------------------------------------------------------
Xbias    vdd 0 vctrl vbn band0 band1 band2                  biasgen
Xvbuf    vdd 0 vctrl vbn vbp band0 band1 band2              vbuf
Xring    vdd 0 vbn vbp band0 band1 band2 outp outn          ring
Cw_vbn   vbn   0  10f
Cw_vbp   vbp   0  10f

* ----------------------------------------------------------------------------
* Output path, divider input and converter pin
* ----------------------------------------------------------------------------
Xd2s     vdd_out 0 vbn outp outn clk                        d2s
Xout     vdd_out 0 clk clk_out                              outbuf
Xdivin   clk 0 0 vdd vdd clkb                               sky130_fd_sc_hd__inv_2
Cw_clk   clk      0  6f
Cw_clkb  clkb     0  2f
Cpin     clk_out  0  200f
Cw_out   clk_out  0  10f

* The ring starts unbalanced at its own bias, so each run oscillates from the
* first cycle instead of growing out of the balanced point.
.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}

.options method=trap

.control
set noaskquit

* ============================================================================
* Search state
* ============================================================================
* Each target is found as the loop finds it: a binary band search at
* mid-range VCTRL, the nearer of that band and the one above, then VCTRL by
* regula falsi inside the bracket held so far. A ring that stops reads 0 Hz.
let vh       = vsup/2
let vmid     = (vlow + vtop)/2
let kguess   = -1.5e9
let tol      = 0.01
let maxruns  = 14
let fmid     = vector(8)
let tried    = vector(8)
let phase    = 0
let k        = 0
let band     = 0
let sar      = 0
let upper    = 0
let v        = 0
let vfast    = 0
let ffast    = 0
let vslow    = 0
let fslow    = 0
let runs     = 0
let cycles   = 0
let tstep    = 1
let tstop    = 1
let fnow     = 0
let dnow     = 0
let pnow     = 0
let target   = 1
let done     = 0
let failed   = 0
let b0       = 0
let b1       = 0
let b2       = 0
let ta       = 0
let tb       = 0
let tr       = 0
let tf       = 0
let high     = 0
let iout     = 0
let j        = 0
let d400     = 0
let d700     = 0
let p700     = 0
let b400     = 0
let b700     = 0
let v400     = 0
let v700     = 0

foreach ftarget 400e6 700e6
  let target = $ftarget
  let tstep  = 1/target/50
  let fmid   = 0*fmid
  let tried  = 0*tried
  let phase  = 0
  let k      = 2
  let band   = 4
  let v      = vmid
  let vfast  = vlow
  let ffast  = -1
  let vslow  = vtop
  let fslow  = -1
  let runs   = 0
  let done   = 0

  while done = 0

    * ------------------------------------------------------------------------
    * One run at (band, v)
    * ------------------------------------------------------------------------
    let b0 = band - 2*floor(band/2)
    let b1 = floor(band/2) - 2*floor(band/4)
    let b2 = floor(band/4)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam vc = $&v
    reset
    let cycles = 11
    if phase < 2
      let cycles = 5
    end
    let tstop = cycles/target
    tran $&tstep $&tstop 0 $&tstep
    let runs = runs + 1

    let fnow = 0
    if phase < 2
      let ta = -1
      let tb = -1
      meas tran ta when v(clk)=$&vh rise=2
      meas tran tb when v(clk)=$&vh rise=4
      if ta > 0 & tb > ta
        let fnow = 2/(tb - ta)
      end
    else
      let ta = -1
      let tb = -1
      meas tran ta when v(clk_out)=$&vh rise=6
      meas tran tb when v(clk_out)=$&vh rise=10
      if ta > 0 & tb > ta
        let fnow = 4/(tb - ta)
      end
    end

    * ------------------------------------------------------------------------
    * Band search, three bits at mid-range VCTRL
    * ------------------------------------------------------------------------
    if phase = 0
      let fmid[band] = fnow
      let tried[band] = 1
      if fnow >= target
        let band = band - 2^k
      end
      let k = k - 1
      if k >= 0
        let band = band + 2^k
      else
        let sar = band
        let phase = 1
      end
    else
      if phase = 1
        let fmid[band] = fnow
        let tried[band] = 1
      end
    end

    * ------------------------------------------------------------------------
    * Nearer of the band found and the one above
    * ------------------------------------------------------------------------
    if phase = 1
      let upper = sar
      if sar < 7
        let upper = sar + 1
      end
      if tried[sar] = 0
        let band = sar
      else
        if tried[upper] = 0
          let band = upper
        else
          let band = sar
          if abs(fmid[upper] - target) < abs(fmid[sar] - target)
            let band = upper
          end
          let phase = 3
        end
      end
    end

    * ------------------------------------------------------------------------
    * VCTRL by regula falsi, the ring being faster at lower VCTRL
    * ------------------------------------------------------------------------
    * The short runs of the band search read the frequency before it settles,
    * so their reading gives the first step and never a bracket end.
    if phase = 3
      let phase = 2
      if fmid[band] > 0
        let v = vmid + (target - fmid[band])/kguess
      end
    else
      if phase = 2
        if runs > maxruns
          let done = 1
          let failed = 1
        end
        if abs(fnow/target - 1) < tol & cycles = 11
          let done = 1
        end
        if done = 0
          if fnow >= target
            let vfast = v
            let ffast = fnow
          else
            let vslow = v
            let fslow = fnow
          end
          if ffast > 0 & fslow > 0
            let v = vfast + (target - ffast)*(vslow - vfast)/(fslow - ffast)
          else
            if ffast > 0 & fslow < 0
              let v = vfast + (target - ffast)/kguess
            end
            if fslow > 0 & ffast < 0
              let v = vslow + (target - fslow)/kguess
            end
            if fslow = 0
              let v = (vfast + vslow)/2
            end
          end
        end
      end
    end
    if v < vlow
      let v = vlow
    end
    if v > vtop
      let v = vtop
    end
  end

  * --------------------------------------------------------------------------
  * Duty at the converter pin and power of d2s and outbuf, rises 6 to 10
  * --------------------------------------------------------------------------
  let high = 0
  let j = 6
  while j < 10
    let tr = -1
    let tf = -1
    meas tran tr when v(clk_out)=$&vh rise=$&j
    meas tran tf when v(clk_out)=$&vh fall=1 td=$&tr
    if tr > 0 & tf > tr
      let high = high + tf - tr
    else
      let failed = 1
    end
    let j = j + 1
  end
  let iout = 0
  meas tran iout avg i(vsout) from=$&ta to=$&tb
  let dnow = 100*high/(tb - ta)
  let pnow = iout*vsup*1e3
  let fmhz = fnow/1e6

  echo "band $&band vctrl $&v V: $&fmhz MHz after $&runs runs, failed $&failed"
  if target > 500e6
    let d700 = dnow
    let p700 = pnow
    let b700 = band
    let v700 = v
  else
    let d400 = dnow
    let b400 = band
    let v400 = v
  end
end

* Both points or none, so that a search that fails leaves the row unmet.
if failed = 0
  echo "duty_pct = $&d400"
  echo "duty_pct = $&d700"
  echo "power_mw = $&p700"
  echo "band_400 = $&b400"
  echo "vctrl_400_v = $&v400"
  echo "band_700 = $&b700"
  echo "vctrl_700_v = $&v700"
end
.endc
.end
