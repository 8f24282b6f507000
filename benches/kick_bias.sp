* kick_bias: biasgen and vbuf at one VCTRL, pumps idle or cp2 down
* ----------------------------------------------------------------------------
* kick_bias.sp  Bias voltages with the proportional pump idle or on
* ----------------------------------------------------------------------------
* kick_bias_setup.spice includes the models and cells and sets the .param
* values band, vctrl and down. With down=1 both pumps' DN is held on. VCTRL is
* held by its source, so only cp2's full kick moves VBP.

.include kick_bias_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* band code, static, through 1 kohm
vbit0    bit0     0         {bit0*vdd}
rbit0    bit0     band0     1k
vbit1    bit1     0         {bit1*vdd}
rbit1    bit1     band1     1k
vbit2    bit2     0         {bit2*vdd}
rbit2    bit2     band2     1k

vctrl    vctrl    0         {vctrl}

* pump controls through 1 kohm, UP off and DN set by down
vup      up_src   0         0
rup      up_src   up        1k
vupb     upb_src  0         {vdd}
rupb     upb_src  upb       1k
vdn      dn_src   0         {down*vdd}
rdn      dn_src   dn        1k
vdnb     dnb_src  0         {(1-down)*vdd}
rdnb     dnb_src  dnb       1k

* bias, with the ring at rest as the load of VBP
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring
xcp1     vdd 0 up upb dn dnb vbn vctrl vctrl band0 band1 band2  cp1
xcp2     vdd 0 up upb dn dnb vbn vctrl vbp band0 band1 band2    cp2

.control
op
print v(vbn) v(vbp)
.endc
.end
