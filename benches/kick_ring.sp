* kick_ring: ring and d2s with VBN and VBP held, started by a charge kick
* ----------------------------------------------------------------------------
* kick_ring.sp  Ring and converter at held bias voltages
* ----------------------------------------------------------------------------
* kick_ring_setup.spice includes the models and cells and sets the .param
* values band, vbn, vbp and tstop. The bench reads the converter's clock
* frequency, or finds that it has stopped.

.include kick_ring_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* band code, static, through 1 kohm
vbit0    bit0     0         {bit0*vdd}
rbit0    bit0     band0     1k
vbit1    bit1     0         {bit1*vdd}
rbit1    bit1     band1     1k
vbit2    bit2     0         {bit2*vdd}
rbit2    bit2     band2     1k

* bias voltages through the order of vbuf's 1/gm
vbn      vbn_src  0         {vbn}
rbn      vbn_src  vbn       100
vbp      vbp_src  0         {vbp}
rbp      vbp_src  vbp       100

xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring
xd2s     vdd 0 vbn outp outn clk                                d2s
cclk     clk      0         20f

* 60 fC into the first stage starts the ring
ikick    0        xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)

.option method=trap
.tran 5p {tstop} 0 20p

.control
run
wrdata ring.txt v(clk)
.endc
.end
