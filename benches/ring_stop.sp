* ring_stop: ring with VBN and VBP held, does the converter toggle
* ----------------------------------------------------------------------------
* ring_stop.sp  Ring with both bias voltages held
* ----------------------------------------------------------------------------
* ring_stop_setup.spice includes the models and cells and sets the .param
* values band, vbn, vbp, tstop and tmax. The bench raises vbp until the
* converter stops toggling, with vbn held at the lock point.

.include ring_stop_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* bias voltages through the order of vbuf's 1/gm
vvbn     vbn_src  0         {vbn}
vvbp     vbp_src  0         {vbp}
rvbn     vbn_src  vbn       100
rvbp     vbp_src  vbp       100

* band code, static, through 1 kohm
vbit0    bit0_src 0         {bit0*vdd}
vbit1    bit1_src 0         {bit1*vdd}
vbit2    bit2_src 0         {bit2*vdd}
rbit0    bit0_src band0     1k
rbit1    bit1_src band1     1k
rbit2    bit2_src band2     1k

xring    vdd      0 vbn vbp band0 band1 band2 outp outn         ring
xd2s     vdd      0 vbn outp outn clk                           d2s
cclk     clk      0         20f

.ic v(outp)={vdd} v(outn)={vbp}

.option method=trap
.tran 5p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_stop.txt v(clk)
.endc
.end
