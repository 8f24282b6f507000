* fit_bias: bias, pump currents, VBP resistance and leakage into C1
* ----------------------------------------------------------------------------
* fit_bias.sp  Model fit, DC bias of one band over the VCTRL grid
* ----------------------------------------------------------------------------
* fit_bias_setup.spice includes the models and cells and sets the .param
* values band, vc_first, vc_step, points and ac_low. The deck writes one row
* of bias.txt at each of the points from vc_first up in steps of vc_step.

.include fit_bias_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.csparam band={band} vc_first={vc_first} vc_step={vc_step} points={points} ac_low={ac_low}

vdd      vdd      0         {vdd}
vctl     vctrl    0         {vc_first}

* band code, static, through 1 kohm
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k

* bias with idle pumps on VCTRL and VBP as in holdover. The ring's gates add no DC
* load on VBP and slow every operating point twofold, so the pole deck alone has them.
xbias    vdd 0 vctrl vbn band0 band1 band2 biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2 vbuf
xlpf     vdd 0 vctrl 0 lpf
vup_hold up_hold_in 0 0
xupb_hold up_hold_in 0 0 vdd vdd upb_hold sky130_fd_sc_hd__inv_2
xup_hold upb_hold 0 0 vdd vdd up_hold sky130_fd_sc_hd__inv_2
vdn_hold dn_hold_in 0 0
xdnb_hold dn_hold_in 0 0 vdd vdd dnb_hold sky130_fd_sc_hd__inv_2
xdn_hold dnb_hold 0 0 vdd vdd dn_hold sky130_fd_sc_hd__inv_2
xcp1     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vctrl band0 band1 band2 cp1
xcp2     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp band0 band1 band2 cp2

* pump copies in each state, outputs held at a copy of VCTRL or VBP. Their own VCTRL
* pins see a copy too, so that their leakage stays out of the holdover figure.
ecopy    vctrl_copy 0 vctrl 0 1

* cp1 with UP on
vup_up1  up_up1_in 0 {vdd}
xupb_up1 up_up1_in 0 0 vdd vdd upb_up1 sky130_fd_sc_hd__inv_2
xup_up1  upb_up1 0 0 vdd vdd up_up1 sky130_fd_sc_hd__inv_2
vdn_up1  dn_up1_in 0 0
xdnb_up1 dn_up1_in 0 0 vdd vdd dnb_up1 sky130_fd_sc_hd__inv_2
xdn_up1  dnb_up1 0 0 vdd vdd dn_up1 sky130_fd_sc_hd__inv_2
xup1     vdd 0 up_up1 upb_up1 dn_up1 dnb_up1 vbn vctrl_copy out_up1 band0 band1 band2 cp1
eup1     copy_up1 0 vctrl 0 1
vup1     out_up1 copy_up1 0

* cp1 with DN on
vup_dn1  up_dn1_in 0 0
xupb_dn1 up_dn1_in 0 0 vdd vdd upb_dn1 sky130_fd_sc_hd__inv_2
xup_dn1  upb_dn1 0 0 vdd vdd up_dn1 sky130_fd_sc_hd__inv_2
vdn_dn1  dn_dn1_in 0 {vdd}
xdnb_dn1 dn_dn1_in 0 0 vdd vdd dnb_dn1 sky130_fd_sc_hd__inv_2
xdn_dn1  dnb_dn1 0 0 vdd vdd dn_dn1 sky130_fd_sc_hd__inv_2
xdn1     vdd 0 up_dn1 upb_dn1 dn_dn1 dnb_dn1 vbn vctrl_copy out_dn1 band0 band1 band2 cp1
edn1     copy_dn1 0 vctrl 0 1
vdn1     out_dn1 copy_dn1 0

* cp2 with UP on
vup_up2  up_up2_in 0 {vdd}
xupb_up2 up_up2_in 0 0 vdd vdd upb_up2 sky130_fd_sc_hd__inv_2
xup_up2  upb_up2 0 0 vdd vdd up_up2 sky130_fd_sc_hd__inv_2
vdn_up2  dn_up2_in 0 0
xdnb_up2 dn_up2_in 0 0 vdd vdd dnb_up2 sky130_fd_sc_hd__inv_2
xdn_up2  dnb_up2 0 0 vdd vdd dn_up2 sky130_fd_sc_hd__inv_2
xup2     vdd 0 up_up2 upb_up2 dn_up2 dnb_up2 vbn vctrl_copy out_up2 band0 band1 band2 cp2
eup2     copy_up2 0 vbp 0 1
vup2     out_up2 copy_up2 0

* cp2 with DN on
vup_dn2  up_dn2_in 0 0
xupb_dn2 up_dn2_in 0 0 vdd vdd upb_dn2 sky130_fd_sc_hd__inv_2
xup_dn2  upb_dn2 0 0 vdd vdd up_dn2 sky130_fd_sc_hd__inv_2
vdn_dn2  dn_dn2_in 0 {vdd}
xdnb_dn2 dn_dn2_in 0 0 vdd vdd dnb_dn2 sky130_fd_sc_hd__inv_2
xdn_dn2  dnb_dn2 0 0 vdd vdd dn_dn2 sky130_fd_sc_hd__inv_2
xdn2     vdd 0 up_dn2 upb_dn2 dn_dn2 dnb_dn2 vbn vctrl_copy out_dn2 band0 band1 band2 cp2
edn2     copy_dn2 0 vbp 0 1
vdn2     out_dn2 copy_dn2 0

* test current for the VBP resistance
itest    0 vbp dc 0 ac 1

.control
option numdgt=7
echo band point vbn vbp leak up1 dn1 up2 dn2 zlow > bias.txt
set band_code = $&band
let point = 0
while point < points
  let vnow = vc_first + point * vc_step
  alter vctl dc = $&vnow
  op
  let vbn = v(vbn)
  let vbp = v(vbp)
  let leak = i(vctl)
  let up1 = i(vup1)
  let dn1 = i(vdn1)
  let up2 = i(vup2)
  let dn2 = i(vdn2)
  set vbn = "$&vbn"
  set vbp = "$&vbp"
  set leak = "$&leak"
  set up1 = "$&up1"
  set dn1 = "$&dn1"
  set up2 = "$&up2"
  set dn2 = "$&dn2"
  ac lin 1 $&ac_low $&ac_low
  let zlow = abs(v(vbp))
  set zlow = "$&zlow"
  set index = $&point
  echo $band_code $index $vbn $vbp $leak $up1 $dn1 $up2 $dn2 $zlow >> bias.txt
  let point = point + 1
end
.endc
.end
