* jitter_isf: running ring with charge kicks on the first stage
* ----------------------------------------------------------------------------
* jitter_isf.sp  Ring, bias and output path for the ISF kicks
* ----------------------------------------------------------------------------
* jitter_isf_setup.spice includes the models and cells and sets the .param
* values band, vc, cload, cdivider, tstep and tstop. jitter_kicks.spice holds
* the kick sources ikick_p into xring.o1p and one ikick_tail... into each tail
* of the first stage that carries current in the band, whose piecewise-linear
* times the bench works out from the ring's frequency. Every run carries every
* source, with the unkicked ones at zero, so the reference and kicked runs
* share their breakpoints. jitter_tails.spice sets the list tails of those
* tails' voltages to write.

.include jitter_isf_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k

* control voltage through 1 kohm onto the loop's C1 value
vctl     vctl_src 0         {vc}
rctl     vctl_src vctrl     1k
cctl     vctrl    vdd       23p

* bias and ring
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

* Next stages are the converter and the output buffer. The divider's clock pin is
* a capacitor, because its switching would slow every run and moves no edge here.
xd2s     vdd 0 vbn outp outn clk                                d2s
xout     vdd 0 clk clk_out                                      outbuf
cout     clk_out  0         {cload}
cdivider clk      0         {cdivider}

* kick sources
.include jitter_kicks.spice

.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}
.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
.include jitter_tails.spice
run
let diff = v(outp) - v(outn)
wrdata isf.txt diff v(outp) v(outn) v(xring.o1p) v(xring.o1n) $tails v(clk) v(clk_out) v(vbp) v(xring.vbnr)
.endc
.end
