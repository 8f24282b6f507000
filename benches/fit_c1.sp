* fit_c1: C1 from its admittance at ac_low
* ----------------------------------------------------------------------------
* fit_c1.sp  Model fit, the filter's C1 at one VCTRL
* ----------------------------------------------------------------------------
* fit_c1_setup.spice includes the models and cells and sets the .param values
* vctrl and ac_low.

.include fit_c1_setup.spice

.csparam ac_low={ac_low}

vdd      vdd      0         {vdd}
xlpf     vdd 0 c1_node 0 lpf
vc1      c1_node  0         dc {vctrl} ac 1

.control
ac lin 1 $&ac_low $&ac_low
let c1 = abs(imag(i(vc1))) / (2 * pi * ac_low)
echo "c1 $&c1"
.endc
.end
