* supply: oscillator frequency step for a 50 mV supply step, C1 to vdd and to vss
* =============================================================================
* supply.sp  Supply sensitivity of the held control voltage
* =============================================================================
* Two cores run side by side from one stepped supply. The first holds VCTRL on
* lpf, whose C1 returns to vdd. The second holds it on an equal MIM capacitor
* returned to vss, the arrangement this bench guards against.

.param vstep = 0.05
.param vhold = 0.756

* -----------------------------------------------------------------------------
* Supply with a 50 mV step at 120 ns
* -----------------------------------------------------------------------------
vdd    vdd    0  pwl(0 {vdd} 120n {vdd} 130n {vdd+vstep})
vband0 band0  0  0
vband1 band1  0  0
vband2 band2  0  {vdd}

* -----------------------------------------------------------------------------
* Core held by lpf
* -----------------------------------------------------------------------------
xlpf    vdd 0 vctrl preset lpf
vpreset preset 0 0
xbias   vdd 0 vctrl vbn  band0 band1 band2              biasgen
xbuf    vdd 0 vctrl vbn vbp band0 band1 band2           vbuf
xring   vdd 0 vbn vbp band0 band1 band2 outp outn       ring
xd2s    vdd 0 vbn outp outn clk                               d2s
cclk    clk 0 10f

* -----------------------------------------------------------------------------
* Core held by a capacitor to vss
* -----------------------------------------------------------------------------
xc1vss  vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss1 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss2 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss3 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss4 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss5 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss6 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xc1vss7 vctrl2 0 sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6
xbias2  vdd 0 vctrl2 vbn2  band0 band1 band2            biasgen
xbuf2   vdd 0 vctrl2 vbn2 vbp2 band0 band1 band2        vbuf
xring2  vdd 0 vbn2 vbp2 band0 band1 band2 outp2 outn2   ring
xd2s2   vdd 0 vbn2 outp2 outn2 clk2                            d2s
cclk2   clk2 0 10f

.ic v(vctrl)={vhold} v(vctrl2)={vhold} v(outp)={vdd} v(outp2)={vdd}

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------
.option method=trap
.tran 5p 240n 0 25p

.meas tran before  trig v(clk)  val={vdd/2} rise=1 td=70n  targ v(clk)  val={vdd/2} rise=21 td=70n
.meas tran after   trig v(clk)  val={vdd/2} rise=1 td=180n targ v(clk)  val={vdd/2} rise=21 td=180n
.meas tran before2 trig v(clk2) val={vdd/2} rise=1 td=70n  targ v(clk2) val={vdd/2} rise=21 td=70n
.meas tran after2  trig v(clk2) val={vdd/2} rise=1 td=180n targ v(clk2) val={vdd/2} rise=21 td=180n
.meas tran f_mhz   param='20/before*1e-6'
.meas tran f_shift_pct      param='100*(before/after-1)'
.meas tran f_shift_vss_pct  param='100*(before2/after2-1)'
.end
