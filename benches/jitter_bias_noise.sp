* jitter_bias_noise: noise on VBP and on the ring's tail bias
* ----------------------------------------------------------------------------
* jitter_bias_noise.sp  Bias node noise with the idle pumps in place
* ----------------------------------------------------------------------------
* jitter_bias_noise_setup.spice includes the models and cells and sets the
* .param values band, vc, cload, cdivider, rsense, and in_p, in_n, hold_p and
* hold_n, the first stage's first bias point of the ISF cycle.
* jitter_holds.spice holds each tail of the stage that carries current in the
* band at the same point. Both analyses are driven from vhold_p and written to
* raw files with every device's own spectra.

.include jitter_bias_noise_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k
vctl     vctrl    0         {vc}

* bias and ring
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

* Next stages are the converter and the output buffer. The divider's clock pin is
* a capacitor, as in the ISF runs.
xd2s     vdd 0 vbn outp outn clk                                d2s
xout     vdd 0 clk clk_out                                      outbuf
cout     clk_out  0         {cload}
cdivider clk      0         {cdivider}

* idle pumps on VCTRL and VBP, driven by kit inverters
vup_hold up_hold_in 0       0
xupb_hold up_hold_in 0 0 vdd vdd upb_hold                       sky130_fd_sc_hd__inv_2
xup_hold upb_hold 0 0 vdd vdd up_hold                           sky130_fd_sc_hd__inv_2
vdn_hold dn_hold_in 0       0
xdnb_hold dn_hold_in 0 0 vdd vdd dnb_hold                       sky130_fd_sc_hd__inv_2
xdn_hold dnb_hold 0 0 vdd vdd dn_hold                           sky130_fd_sc_hd__inv_2
xcp1     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vctrl band0 band1 band2 cp1
xcp2     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp band0 band1 band2   cp2

* first stage held at its first bias point, its nodes sensed through rsense
vin_p    outp     0         dc {in_p}
vin_n    outn     0         dc {in_n}
vhold_p  hold_p   0         dc {hold_p} ac 1
rsense_p hold_p   xring.o1p {rsense} noisy=0
vhold_n  hold_n   0         dc {hold_n} ac 1
rsense_n hold_n   xring.o1n {rsense} noisy=0
.include jitter_holds.spice

* ngspice leaves the integrated noise as the current plot, so the spectra are
* written from the plot before it
.control
set filetype=binary
noise v(vbp) vhold_p dec 4 1000 1e+08 1
setplot previous
write noise_vbp.raw
noise v(xring.vbnr) vhold_p dec 4 1000 1e+08 1
setplot previous
write noise_tail_bias.raw
.endc
.end
