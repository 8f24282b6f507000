* pump  cp1 and cp2 currents against the ring stage current

* =============================================================================
* pump.sp  Pump currents against the ring stage current
* =============================================================================

.param vc=0.75
.csparam vtop={vdd-0.75}
.csparam supply={vdd}
.csparam copies=1.32

vdd  vdd  0 {vdd}
vsp1 vp1  0 {vdd}
vsp2 vp2  0 {vdd}
vctl vctrl 0 {vc}

* -----------------------------------------------------------------------------
* Bias from the oscillator core, one set per band
* -----------------------------------------------------------------------------
* vbuf is 0.66 of a ring stage (tail 15.84 against 24 um, and so on for each
* finger), so two copies on their own supply carry 1.32 times one stage's tail
* current ID at the band's VBN. Their VBP is where cp2's output is held.

vid0 vdd vi0 0
vid4 vdd vi4 0
vid7 vdd vi7 0
xbg0 vdd 0 vctrl vbn0 0   0   0   biasgen
xbg4 vdd 0 vctrl vbn4 0   0   vdd biasgen
xbg7 vdd 0 vctrl vbn7 vdd vdd vdd biasgen
xvb0 vi0 0 vctrl vbn0 vbp0 0   0   0   vbuf
xvb4 vi4 0 vctrl vbn4 vbp4 0   0   vdd vbuf
xvb7 vi7 0 vctrl vbn7 vbp7 vdd vdd vdd vbuf
xvc0 vi0 0 vctrl vbn0 vbp0 0   0   0   vbuf
xvc4 vi4 0 vctrl vbn4 vbp4 0   0   vdd vbuf
xvc7 vi7 0 vctrl vbn7 vbp7 vdd vdd vdd vbuf

* -----------------------------------------------------------------------------
* Pump drivers
* -----------------------------------------------------------------------------

vup  upin 0 0
vdn  dnin 0 0
xub  upin 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xuo  upb  0 0 vdd vdd up  sky130_fd_sc_hd__inv_2
xdb  dnin 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdo  dnb  0 0 vdd vdd dn  sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Pumps
* -----------------------------------------------------------------------------
* cp1 drives VCTRL itself through a sense source, as into C1. cp2 is held at
* its band's idle VBP, which the control section copies in.

x1b0 vdd 0 up upb dn dnb vbn0 vctrl o1b0 0   0   0   cp1
x1b4 vdd 0 up upb dn dnb vbn4 vctrl o1b4 0   0   vdd cp1
x1b7 vp1 0 up upb dn dnb vbn7 vctrl o1b7 vdd vdd vdd cp1
x2b0 vdd 0 up upb dn dnb vbn0 vctrl o2b0 0   0   0   cp2
x2b4 vdd 0 up upb dn dnb vbn4 vctrl o2b4 0   0   vdd cp2
x2b7 vp2 0 up upb dn dnb vbn7 vctrl o2b7 vdd vdd vdd cp2
vo1b0 o1b0 vctrl 0
vo1b4 o1b4 vctrl 0
vo1b7 o1b7 vctrl 0
vo2b0 o2b0 0 0.8
vo2b4 o2b4 0 0.8
vo2b7 o2b7 0 0.8

.control
set noaskquit
option numdgt=7
echo "vdd vctrl state id0 id4 id7 vbp0 vbp4 vbp7 i1b0 i1b4 i1b7 i2b0 i2b4 i2b7 isup1 isup2" > pump.dat

* usable range in 6 points, both ends included
set supplyv = "$&supply"
let points = 6
let vlow = 0.45
let vstep = (vtop - vlow) / (points - 1)
let k = 0
while k < points
  let vnow = vlow + k * vstep
  alter vctl dc = $&vnow

* idle VBP of each band first, then cp2 is held there
  alter vup dc = 0
  alter vdn dc = 0
  alter vo2b0 dc = 0.8
  alter vo2b4 dc = 0.8
  alter vo2b7 dc = 0.8
  op
  let p0 = v(vbp0)
  let p4 = v(vbp4)
  let p7 = v(vbp7)
  set held0 = "$&p0"
  set held4 = "$&p4"
  set held7 = "$&p7"
  alter vo2b0 dc = $held0
  alter vo2b4 dc = $held4
  alter vo2b7 dc = $held7

  foreach state 0 1 2 3
    if $state = 0
      alter vup dc = 0
      alter vdn dc = 0
    end
    if $state = 1
      alter vup dc = $supplyv
      alter vdn dc = 0
    end
    if $state = 2
      alter vup dc = 0
      alter vdn dc = $supplyv
    end
    if $state = 3
      alter vup dc = $supplyv
      alter vdn dc = $supplyv
    end
    op
    let c = v(vctrl)
    let d0 = i(vid0) / copies
    let d4 = i(vid4) / copies
    let d7 = i(vid7) / copies
    let a0 = i(vo1b0)
    let a4 = i(vo1b4)
    let a7 = i(vo1b7)
    let b0 = i(vo2b0)
    let b4 = i(vo2b4)
    let b7 = i(vo2b7)
    let s1 = i(vsp1)
    let s2 = i(vsp2)
    echo "$supplyv $&c $state $&d0 $&d4 $&d7 $held0 $held4 $held7 $&a0 $&a4 $&a7 $&b0 $&b4 $&b7 $&s1 $&s2" >> pump.dat
  end
  let k = k + 1
end
.endc
.end
