* jitter_threshold: output buffer transfer curve
* ----------------------------------------------------------------------------
* jitter_threshold.sp  Output buffer swept over its input
* ----------------------------------------------------------------------------
* jitter_threshold_setup.spice includes the models and cells and sets the
* .param value cload. The bench takes the input at which the output crosses
* mid-supply as the buffer's threshold.

.include jitter_threshold_setup.spice

vdd      vdd      0         {vdd}
vin      in       0         dc 0
xout     vdd 0 in out                                           outbuf
cout     out      0         {cload}

.dc vin 0 {vdd} 0.001

.control
set wr_singlescale
set wr_vecnames
run
wrdata threshold.txt v(out)
.endc
.end
