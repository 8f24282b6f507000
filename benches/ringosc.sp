* ringosc: drawn ring with the schematic biasgen and vbuf, loaded by d2s
* ----------------------------------------------------------------------------
* ringosc.sp  Tuning ends of the drawn ring in bands 0 and 7
* ----------------------------------------------------------------------------
* ringosc_setup.spice includes the models, the ring under test and the
* bench's own biasgen, vbuf and d2s, and sets the control value vtop.

.include ringosc_setup.spice

.param vc=0.8 bit=0

* supplies, with the ring's current sensed on its own
vdd      vdd      0        {vdd}
vsring   vdd      vdd_ring 0
vsbias   vdd      vdd_bias 0
vsbuf    vdd      vdd_buf  0

* control voltage from a dc source through 1 kohm
vctl     vctl_src 0        {vc}
rctl     vctl_src vctrl    1k

* band 0 or band 7: every bit alike, through 1 kohm
vbit     bit_src  0        {bit*vdd}
rbit0    bit_src  band0    1k
rbit1    bit_src  band1    1k
rbit2    bit_src  band2    1k

xbias    vdd_bias 0 vctrl vbn band0 band1 band2                 biasgen
xbuf     vdd_buf  0 vctrl vbn vbp band0 band1 band2             vbuf
xring    vdd_ring 0 vbn vbp band0 band1 band2 outp outn         ring

* next stage: d2s, whose output sees the output buffer's input
xd2s     vdd 0 vbn outp outn clk                                d2s
cclk     clk 0 10f

* 60 fC into one ring output starts the ring from its balanced point
ikick    0        outp     pulse(0 200u 0.1n 50p 50p 0.3n 1)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7

let points = 6
let vlow = 0.45
let vstep = (vtop - vlow) / (points - 1)

* each point starts from its own operating point at rest
foreach b 0 1
  alterparam bit = $b
  let k = 0
  while k < points
    let v = vlow + k * vstep
    alterparam vc = $&v
    reset
    tran 25p 16n 0 25p
    let diff = v(outp) - v(outn)
    let iring = i(vsring)
    let ibias = i(vsbias)
    let ibuf = i(vsbuf)
    set index = $&k
    wrdata ring_b{$b}{$b}{$b}_p{$index}.txt diff v(vctrl) v(vbn) v(vbp) iring ibias ibuf v(vdd) v(clk)
    let k = k + 1
  end
end
.endc
.end
