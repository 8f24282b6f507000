* oscillator: free-running ring with its own bias and idle pumps
* ----------------------------------------------------------------------------
* oscillator.sp  Oscillator at one band and control voltage
* ----------------------------------------------------------------------------
* oscillator_setup.spice includes the models and cells and sets the .param
* values band, vc, inject, vforce, rforce, tstop and tmax.

.include oscillator_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

* supply, with the ring's current sensed for ID
vdd      vdd      0         {vdd}
vring    vdd      vdd_ring  0

* control voltage through 1 kohm onto the loop's C1 value
vctl     vctl_src 0         {vc}
rctl     vctl_src vctrl     1k
cctl     vctrl    vdd       23p

* band code, static, through 1 kohm
vbit0    bit0_src 0         {bit0*vdd}
vbit1    bit1_src 0         {bit1*vdd}
vbit2    bit2_src 0         {bit2*vdd}
rbit0    bit0_src band0     1k
rbit1    bit1_src band1     1k
rbit2    bit2_src band2     1k

* bias and oscillator, with the converter as the ring's load
xbias    vdd      0 vctrl vbn band0 band1 band2                 biasgen
xbuf     vdd      0 vctrl vbn vbp band0 band1 band2             vbuf
xring    vdd_ring 0 vbn vbp band0 band1 band2 outp outn         ring
xd2s     vdd      0 vbn outp outn clk                           d2s
cclk     clk      0         20f

* idle pumps, whose leakage into VCTRL and VBP the locked loop carries too
vup      up       0         0
vupb     upb      0         {vdd}
vdn      dn       0         0
vdnb     dnb      0         {vdd}
xcp1     vdd 0 up upb dn dnb vbn vctrl vctrl band0 band1 band2  cp1
xcp2     vdd 0 up upb dn dnb vbn vctrl vbp band0 band1 band2    cp2

* test current into VBP for the ring's gain from VBP alone
iinject  0        vbp       dc {inject}

* VBP held against vbuf for the settling oscillator's table (rforce 1 Tohm: free)
vforce   vbp_src  0         {vforce}
rforce   vbp_src  vbp       {rforce}

* start from an unbalanced ring so that it oscillates at once
.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}

.option method=trap
.tran 5p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata oscillator.txt v(outp)-v(outn) v(vbp) v(vbn) i(vring) v(clk)
.endc
.end
