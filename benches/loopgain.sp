* loopgain: pump currents, C1 and the 1/gm resistance at the operating point
* ----------------------------------------------------------------------------
* loopgain.sp  Pump currents, C1 and VBP's resistance at one band and VCTRL
* ----------------------------------------------------------------------------
* loopgain_setup.spice includes the models and cells and sets the .param
* values band, vctrl, vbp and ac_hz. The deck prints each pump's output
* current with UP on and with DN on, C1 from its admittance and VBP's
* resistance, both at ac_hz.

.include loopgain_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.csparam supply={vdd} ac_hz={ac_hz}

vdd vdd 0 {vdd}
vband0 band0 0 {bit0*vdd}
vband1 band1 0 {bit1*vdd}
vband2 band2 0 {bit2*vdd}
vctrl vctrl 0 {vctrl}

* bias, and the ring at rest as the load of VBP
xbiasgen vdd 0 vctrl vbn band0 band1 band2 biasgen
xvbuf vdd 0 vctrl vbn vbp band0 band1 band2 vbuf
xring vdd 0 vbn vbp band0 band1 band2 outp outn ring

* pumps with UP on, each output held where the loop holds it
vup up_in 0 {vdd}
vdn dn_in 0 0
xupb up_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup  upb   0 0 vdd vdd up  sky130_fd_sc_hd__inv_2
xdnb dn_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn  dnb   0 0 vdd vdd dn  sky130_fd_sc_hd__inv_2
xcp1 vdd 0 up upb dn dnb vbn vctrl out1 band0 band1 band2 cp1
xcp2 vdd 0 up upb dn dnb vbn vctrl out2 band0 band1 band2 cp2
vout1 out1 vctrl 0
vout2 out2 0 {vbp}

* C1 alone, and the VBP node driven by a test current
xlpf vdd 0 c1_node 0 lpf
vc1 c1_node 0 dc {vctrl} ac 1
itest 0 vbp dc 0 ac 1

.control
op
let icp1_up = i(vout1)
let icp2_up = i(vout2)
print icp1_up
print icp2_up
alter vup dc=0
alter vdn dc=$&supply
op
let icp1_dn = i(vout1)
let icp2_dn = i(vout2)
print icp1_dn
print icp2_dn
ac lin 1 $&ac_hz $&ac_hz
let c1 = abs(imag(i(vc1)))/(2*pi*ac_hz)
let r = abs(v(vbp))
print c1
print r
.endc
.end
