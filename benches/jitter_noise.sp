* jitter_noise: device noise of the ring's first stage over one cycle
* ----------------------------------------------------------------------------
* jitter_noise.sp  First stage held at each bias point of the cycle
* ----------------------------------------------------------------------------
* jitter_noise_setup.spice includes the models and cells and sets the .param
* values band, vc, cload, cdivider and rsense. jitter_points.spice, read in
* the control section, sets the lists phases, in_p, in_n, hold_p, hold_n and
* one hold_tail... for each tail of the stage that carries current in the
* band, one entry for each bias point that the bench takes from the ISF
* reference run. jitter_holds.spice holds those tails through rsense, and
* jitter_tails.spice sets, senses and writes each of them at a point. At each
* point the stage's inputs are driven, its outputs and live tails are held
* through rsense, and every noise analysis writes its spectra, each device's
* own among them, to a raw file.

.include jitter_noise_setup.spice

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

* first stage held, its nodes sensed through rsense
vin_p    outp     0         dc 0
vin_n    outn     0         dc 0
vhold_p  hold_p   0         dc 0 ac 1
rsense_p hold_p   xring.o1p {rsense} noisy=0
vhold_n  hold_n   0         dc 0 ac 1
rsense_n hold_n   xring.o1n {rsense} noisy=0
.include jitter_holds.spice

* Each device's spectra are kept only with a summary count, and ngspice then
* leaves the integrated noise as the current plot, so the spectra are written
* from the plot before it.
.control
set filetype=binary
.include jitter_points.spice
foreach phase $phases
  alter vin_p dc = $in_p[1]
  alter vin_n dc = $in_n[1]
  alter vhold_p dc = $hold_p[1]
  alter vhold_n dc = $hold_n[1]
  * the tails are set here, ahead of the outputs' analyses, which would
  * otherwise see the tails of the point before
  .include jitter_tails.spice
  noise v(xring.o1p) vhold_p dec 4 1000 1e+08 1
  setplot previous
  write noise_{$phase}_p.raw
  noise v(xring.o1n) vhold_n dec 4 1000 1e+08 1
  setplot previous
  write noise_{$phase}_n.raw
  shift in_p
  shift in_n
  shift hold_p
  shift hold_n
end
.endc
.end
