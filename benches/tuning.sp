* tuning: ring, biasgen and vbuf over vctrl in every band
* ----------------------------------------------------------------------------
* tuning.sp  Oscillator tuning curves of the self-biased core
* ----------------------------------------------------------------------------

.param vc=0.8 bit0=0 bit1=0 bit2=0
.csparam vtop={vdd-0.75}

* supplies, with a zero-volt sense source for each block
vdd      vdd      0        {vdd}
vsring   vdd      vdd_ring 0
vsbias   vdd      vdd_bias 0
vsbuf    vdd      vdd_buf  0

* control voltage from a dc source through 1 kohm
vctl     vctl_src 0        {vc}
rctl     vctl_src vctrl    1k

* band code, static, through 1 kohm
vbit0    bit0_src 0        {bit0*vdd}
vbit1    bit1_src 0        {bit1*vdd}
vbit2    bit2_src 0        {bit2*vdd}
rbit0    bit0_src band0    1k
rbit1    bit1_src band1    1k
rbit2    bit2_src band2    1k

* core
xbias    vdd_bias 0 vctrl vbn band0 band1 band2                 biasgen
xbuf     vdd_buf  0 vctrl vbn vbp band0 band1 band2             vbuf
xring    vdd_ring 0 vbn vbp band0 band1 band2 outp outn         ring

* next stage: the converter, whose output sees the output buffer's input
xd2s     vdd 0 vbn outp outn clk                                d2s
cclk     clk 0 10f

* 60 fC into one ring output kicks the ring out of its balanced operating point
ikick    0        outp     pulse(0 200u 0.1n 50p 50p 0.3n 1)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7

let points = 6
let vlow = 0.45
let vstep = (vtop - vlow) / (points - 1)

* every band, every vctrl point: 16 ns, 25 ps steps at most
* reset drops the last run's state, so each point starts from its own
* operating point at rest and only the kick sets the ring going
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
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
        wrdata tune_b{$b2}{$b1}{$b0}_p{$index}.txt diff v(vctrl) v(vbn) v(vbp) iring ibias ibuf v(vdd) v(clk)
        let k = k + 1
      end
    end
  end
end
.endc
.end
