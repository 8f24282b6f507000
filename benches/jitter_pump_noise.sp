* jitter_pump_noise: pump current noise with UP and DN on
* ----------------------------------------------------------------------------
* jitter_pump_noise.sp  Both pumps on, as in the reset pulse at lock
* ----------------------------------------------------------------------------
* jitter_pump_noise_setup.spice includes the models and cells and sets the
* .param values band, vc, vbp and rsense. Each pump's output is held at its
* node's lock voltage through rsense, and each analysis writes its spectra
* to a raw file with every device's own.

.include jitter_pump_noise_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k
vctl     vctrl    0         {vc}

* bias
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf

* pumps with UP and DN on, driven by kit inverters
vup_on   up_on_in 0         {vdd}
xupb_on  up_on_in 0 0 vdd vdd upb_on                            sky130_fd_sc_hd__inv_2
xup_on   upb_on 0 0 vdd vdd up_on                               sky130_fd_sc_hd__inv_2
vdn_on   dn_on_in 0         {vdd}
xdnb_on  dn_on_in 0 0 vdd vdd dnb_on                            sky130_fd_sc_hd__inv_2
xdn_on   dnb_on 0 0 vdd vdd dn_on                               sky130_fd_sc_hd__inv_2
xcp1     vdd 0 up_on upb_on dn_on dnb_on vbn vctrl out1 band0 band1 band2   cp1
xcp2     vdd 0 up_on upb_on dn_on dnb_on vbn vctrl out2 band0 band1 band2   cp2

* outputs held and sensed
vhold1   hold1    0         dc {vc} ac 1
rsense1  hold1    out1      {rsense} noisy=0
vhold2   hold2    0         dc {vbp} ac 1
rsense2  hold2    out2      {rsense} noisy=0

* ngspice leaves the integrated noise as the current plot, so the spectra are
* written from the plot before it
.control
set filetype=binary
noise v(out1) vhold1 dec 4 1000 1e+08 1
setplot previous
write noise_cp1.raw
noise v(out2) vhold2 dec 4 1000 1e+08 1
setplot previous
write noise_cp2.raw
.endc
.end
