* fit_preset: preset tap of the filter
* ----------------------------------------------------------------------------
* fit_preset.sp  Model fit, VCTRL with the preset switch on
* ----------------------------------------------------------------------------
* fit_preset_setup.spice includes the models and cells and sets no .param
* value.

.include fit_preset_setup.spice

vdd      vdd      0         {vdd}
vpreset  preset   0         {vdd}
xlpf     vdd 0 vctrl preset lpf
xbias    vdd 0 vctrl vbn 0 0 {vdd} biasgen

.control
op
let preset_v = v(vctrl)
echo "preset $&preset_v"
.endc
.end
