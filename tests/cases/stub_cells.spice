* stub_cells.spice  Resistive stand-ins for the cells, to run decks without the PDK
*
* vbn follows VCTRL, the ring's outputs follow VBN, and VBP sees 8 kohm over
* 1 + band, with the band code read at 1.8 V. Each pump sinks 10 uA with UP
* alone on and sources it with DN alone on, and the filter holds 20 pF.

.subckt biasgen vdd vss vctrl vbn band0 band1 band2
evbn     vbn      vss       vctrl vss 1
.ends

.subckt vbuf vdd vss vctrl vbn vbp band0 band1 band2
bload    vbp      vss       i = v(vbp,vss) * (1 + (v(band0,vss) + 2*v(band1,vss) + 4*v(band2,vss))/1.8) / 8k
.ends

.subckt ring vdd vss vbn vbp band0 band1 band2 outp outn
eoutp    outp     vss       vbn vss 1
routn    outn     vss       1k
ro1p     o1p      vss       1k
ro1n     o1n      vss       1k
rsupply  vdd      vss       1k
.ends

.subckt d2s vdd vss vbn inp inn out
rout     out      vss       1k
.ends

.subckt cp1 vdd vss up upb dn dnb vbn vctrl out band0 band1 band2
bpump    out      vss       i = (v(up,vss) - v(dn,vss)) / 1.8 * 10u
.ends

.subckt cp2 vdd vss up upb dn dnb vbn vctrl out band0 band1 band2
bpump    out      vss       i = (v(up,vss) - v(dn,vss)) / 1.8 * 10u
.ends

.subckt lpf vdd vss vctrl preset
cfilter  vctrl    vss       20p
rleak    vctrl    vss       10meg
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
by       Y        VGND      v = 1.8 - v(A,VGND)
.ends
