* ring_load: gate load of the ring on VBN and VBP at one bias point
* ----------------------------------------------------------------------------
* ring_load.sp  Ring's small-signal load on its bias nodes
* ----------------------------------------------------------------------------
* ring_load_setup.spice includes the models and cells and sets the .param
* values band, vbn and vbp. The ring sits at its balanced operating point,
* so the figures are estimates of the load that the oscillating ring presents.

.include ring_load_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.param fac=100meg

vdd      vdd      0         {vdd}
vvbn     vbn      0         dc {vbn} ac 1
vvbp     vbp      0         dc {vbp} ac 0

vbit0    bit0_src 0         {bit0*vdd}
vbit1    bit1_src 0         {bit1*vdd}
vbit2    bit2_src 0         {bit2*vdd}
rbit0    bit0_src band0     1k
rbit1    bit1_src band1     1k
rbit2    bit2_src band2     1k

xring    vdd      0 vbn vbp band0 band1 band2 outp outn         ring
xd2s     vdd      0 vbn outp outn clk                           d2s
cclk     clk      0         20f

.csparam fac={fac}

.control
op
ac lin 1 $&fac $&fac
let cvbn_f = abs(imag(i(vvbn)))/(2*pi*fac)
print cvbn_f
alter vvbn ac=0
alter vvbp ac=1
ac lin 1 $&fac $&fac
let cvbp_f = abs(imag(i(vvbp)))/(2*pi*fac)
print cvbp_f
.endc
.end
