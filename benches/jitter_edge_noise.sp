* jitter_edge_noise: output buffer noise at its switching threshold
* ----------------------------------------------------------------------------
* jitter_edge_noise.sp  Output buffer held at mid-supply
* ----------------------------------------------------------------------------
* jitter_edge_noise_setup.spice includes the models and cells and sets the
* .param values vin (the threshold from jitter_threshold.sp) and rsense. The
* output is held at mid-supply through rsense and the analysis writes its
* spectra to a raw file with every device's own.

.include jitter_edge_noise_setup.spice

vdd      vdd      0         {vdd}
vin      in       0         dc {vin}
xout     vdd 0 in out                                           outbuf
vhold    hold     0         dc {vdd/2} ac 1
rsense   hold     out       {rsense} noisy=0

* ngspice leaves the integrated noise as the current plot, so the spectra are
* written from the plot before it
.control
set filetype=binary
noise v(out) vhold dec 4 1000 1e+08 1
setplot previous
write noise_outbuf.raw
.endc
.end
