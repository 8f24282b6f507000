* d2s_range: highest VBP at which d2s toggles rail to rail behind the ring
* ----------------------------------------------------------------------------
* d2s_range.sp  Converter stop point above the lock point
* ----------------------------------------------------------------------------

* stop_band picks band 0 or 7, so that each band runs on its own core; -1 runs both.
* stop_finest is the finest step of the last 10 mV (V), 10 mV unless a row asks
* for a finer one where its margin is a few millivolts.
.param vp=0.9 bit0=0 bit1=0 bit2=0 stop_band=-1 stop_finest=0.01
.csparam vsupply={vdd}
.csparam bandsel={stop_band}
.csparam finest={stop_finest}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}

* VBN comes from biasgen at the preset VCTRL, which the filter's tap sets with
* preset high, near the lock points that the search keeps. VBP is held by a
* source through vbuf's output resistance so that it can be raised above its
* lock value.
vpre     preset   0        {vdd}
xlpf     vdd 0 vctrl preset                                    lpf
vbp      vbp_src  0        {vp}
rbp      vbp_src  vbp      400

vbit0    bit0_src 0        {bit0*vdd}
vbit1    bit1_src 0        {bit1*vdd}
vbit2    bit2_src 0        {bit2*vdd}
rbit0    bit0_src band0    1k
rbit1    bit1_src band1    1k
rbit2    bit2_src band2    1k

* ----------------------------------------------------------------------------
* Core and output path
* ----------------------------------------------------------------------------
xbias    vdd 0 vctrl vbn band0 band1 band2                     biasgen
xring    vdd 0 vbn vbp band0 band1 band2 outp outn             ring
xd2s     vdd 0 vbn outp outn clk                               d2s
xbuf     vdd 0 clk pin                                         outbuf
cdiv     clk 0 10f
cpin     pin 0 205f

* 60 fC into one node kicks the ring out of its balanced operating point
ikick    0        xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)

.options method=trap
.tran 15p 30n 0 15p

.control
set noaskquit
option numdgt=7

let vd    = vsupply
let coarse = 0.04
let fine   = 0.01
let vmax  = 1.30
let tshort = 30e-9
let tlong  = 120e-9
let rtop  = 0
let rswing = 0
let vlast = 0
let tlen  = tshort
let tfrom = tlen / 5
let tries = 0
let ok    = 0

* preset VCTRL, kept as a variable because vectors stay with the op's plot
op
let vpreset = v(vctrl)
set vctlvalue = $&vpreset
setplot const
let vctl = $vctlvalue

* ----------------------------------------------------------------------------
* Bands 0 and 7, VBP raised from the preset in 40 mV, then 10 mV steps, and
* the last 10 mV halved down to stop_finest, which the slow corner's band 0
* sets at 0.625 mV because it stops within a few millivolts of its 1.10 V row
* ----------------------------------------------------------------------------
* Near its stop the ring slows below 125 MHz, which a 30 ns run reads as
* stopped while d2s still toggles rail to rail, so every point that fails in
* 30 ns is run again for 120 ns before it counts as stopped. The ring only
* slows as VBP rises, so once a point has needed 120 ns the band's later
* points start with 120 ns.
if bandsel < 0
  set bandlist = ( 0 7 )
else
  set bandlist = ( $&bandsel )
end
foreach band $bandlist
  if $band = 0
    alterparam bit0 = 0
    alterparam bit1 = 0
    alterparam bit2 = 0
  else
    alterparam bit0 = 1
    alterparam bit1 = 1
    alterparam bit2 = 1
  end
  let top   = 0
  let ftop  = 0
  let fring = 0
  let vpass = vctl
  let vstep = coarse
  let going = 1
  let halving = 0
  let tstart = tshort
  while going > 0
    alterparam vp = $&vpass
    reset
    let tlen  = tstart
    let tries = 0
    if tstart > tshort
      let tries = 1
    end
    let ok    = 0
    while tries < 2
      tran 15p $&tlen 0 15p
      let tfrom = tlen / 5

      * A failed measure keeps its old value, so each one starts from -1.
      let diff = v(outp) - v(outn)
      let vlo  = 0.1 * vd
      let vhi  = 0.9 * vd
      let tr3  = -1
      let tf3  = -1
      let tp1  = -1
      let tp3  = -1
      meas tran tr3 when v(clk)=$&vhi rise=3 from=$&tfrom
      meas tran tf3 when v(clk)=$&vlo fall=3 from=$&tfrom
      meas tran tp1 when diff=0 rise=2 from=$&tfrom
      meas tran tp3 when diff=0 rise=4 from=$&tfrom
      if tp3 > 0
        let fring = 2 / (tp3 - tp1) / 1e6
      else
        let fring = 0
      end
      let ok = 0
      if tr3 > 0 and tf3 > 0 and fring > 0
        let ok = 1
      end
      let tries = tries + 1
      if ok > 0
        let tries = 2
      end
      if tlen > tshort
        let tstart = tlong
      end
      let tlen = tlong
    end

    let vlast = vpass
    if ok > 0
      let top  = vpass
      let ftop = fring
    end
    if ok > 0 and halving = 0
      let vpass = vpass + vstep
      if vpass > vmax
        let going = 0
      end
    else
      if halving = 0 and vstep > fine and top > 0
        let vstep = fine
        let vpass = top + vstep
      else
        if top > 0 and vstep > 1.5 * finest
          let halving = 1
          let vstep = vstep / 2
          let vpass = top + vstep
        else
          let going = 0
        end
      end
    end
  end

  * ----------------------------------------------------------------------------
  * Ring's own stop, stepped on from the converter's stop
  * ----------------------------------------------------------------------------
  * The ring counts as swinging while outp - outn crosses zero twice and spans
  * at least a tenth of VDD peak to peak after the first fifth of the run. The
  * step that ended the converter's sweep is judged from its own last run, so a
  * converter that never toggled still has the ring judged from the preset up.
  let rtop  = top
  let vpass = vlast
  let going = 1
  let reuse = 1
  if vlast = top
    let vpass = top + fine
    let going = going * (vpass <= vmax)
    let reuse = 0
  end
  while going > 0
    if reuse = 0
      alterparam vp = $&vpass
      reset
    end
    let tlen  = tstart
    let tries = 0
    if tstart > tshort
      let tries = 1
    end
    let ok    = 0
    while tries < 2
      if reuse = 0
        tran 15p $&tlen 0 15p
        let tfrom = tlen / 5
      else
        let tries = 1
      end
      let reuse = 0
      let diff = v(outp) - v(outn)
      let tp1  = -1
      let tp3  = -1
      let dmax = 0
      let dmin = 0
      meas tran tp1 when diff=0 rise=2 from=$&tfrom
      meas tran tp3 when diff=0 rise=4 from=$&tfrom
      meas tran dmax max diff from=$&tfrom
      meas tran dmin min diff from=$&tfrom
      let rswing = dmax - dmin
      let ok = 0
      if tp3 > 0 and rswing >= 0.1 * vd
        let ok = 1
      end
      let tries = tries + 1
      if ok > 0
        let tries = 2
      end
      if tlen > tshort
        let tstart = tlong
      end
      let tlen = tlong
    end
    if ok > 0
      let rtop  = vpass
      let vpass = vpass + fine
      if vpass > vmax
        let going = 0
      end
    else
      let going = 0
    end
  end

  * last VBP that toggled, its ring frequency, the ring at the step that
  * ended the sweep, and the ring's own stop
  print top ftop fring rtop
  if rtop > 0
    echo "vbp_ring_stop_b{$band}_v = $&rtop"
  else
    echo "band $band: the ring did not swing at the preset VBP either"
  end
  echo "vbp_top_b{$band}_v = $&top"
  echo "f_top_b{$band}_mhz = $&ftop"
  echo "f_ring_next_b{$band}_mhz = $&fring"
end
.endc
.end
