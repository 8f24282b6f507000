* biasgen_dc: replica error of the bias over the usable vctrl window
* ----------------------------------------------------------------------------
* biasgen_dc.sp  Replica and vbuf error against VCTRL, every band
* ----------------------------------------------------------------------------

.param bit0=0 bit1=0 bit2=0

* supply and control voltage
vdd      vdd      0        {vdd}
vctl     vctrl    0        0.7

* band code, static, through 1 kohm
vbit0    bit0_src 0        {bit0*vdd}
vbit1    bit1_src 0        {bit1*vdd}
vbit2    bit2_src 0        {bit2*vdd}
rbit0    bit0_src band0    1k
rbit1    bit1_src band1    1k
rbit2    bit2_src band2    1k

* bias, and the ring as the load of vbn and vbp
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

.control
set noaskquit

* window of the lock points at every corner, 10 mV steps
let vlow = 0.45
let vhigh = 0.95
let replica_worst = 0
let vbp_worst = 0
let startup_on = 0

foreach b 0 4 7
  let code = $b
  let b2 = floor(code / 4)
  let b1 = floor((code - 4 * b2) / 2)
  let b0 = code - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  dc vctl 0.45 0.95 0.01
  let replica = abs(v(xbias.a) - v(vctrl))
  let buffer = abs(v(vbp) - v(vctrl))
  let sense_low = v(xbias.su) lt (v(vdd) / 2)
  let r = vecmax(replica)
  let u = vecmax(buffer)
  let s = vecmax(sense_low)
  echo band $b replica error $&r V, vbp error $&u V
  if r gt replica_worst
    let replica_worst = r
  end
  if u gt vbp_worst
    let vbp_worst = u
  end
  if s gt startup_on
    let startup_on = s
  end
end

let replica_err_mv = 1000 * replica_worst
let vbp_err_mv = 1000 * vbp_worst
echo replica_err_mv = $&replica_err_mv
echo vbp_err_mv = $&vbp_err_mv
echo startup_on = $&startup_on
.endc
.end
