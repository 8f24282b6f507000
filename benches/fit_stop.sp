* fit_stop: VBP at which the ring and d2s stop, under a slow ramp
* ----------------------------------------------------------------------------
* fit_stop.sp  Model fit, stop point of one band as VBP alone rises
* ----------------------------------------------------------------------------
* fit_stop_setup.spice includes the models and cells and sets the .param
* values band, vbn, vbp_start, ramp_start, ramp_end, vbp_top, tstep and tstop.
* VBP is held at vbp_start until ramp_start and reaches vbp_top at ramp_end.

.include fit_stop_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* band code, static, through 1 kohm
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k

vbn      vbn      0         {vbn}
vbp      vbp_source 0       pwl(0 {vbp_start} {ramp_start} {vbp_start} {ramp_end} {vbp_top})
rbp      vbp_source vbp     100

xring    vdd 0 vbn vbp band0 band1 band2 outp outn ring
xd2s     vdd 0 vbn outp outn clk d2s
cclk     clk      0         10f
ikick    0        xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
option numdgt=7
run
wrdata stop.txt v(vbp_source) v(clk)
.endc
.end
