* divider_band7: band 7's tuning points of the oscillator core
* ----------------------------------------------------------------------------
* divider_band7.sp  Band 7 over VCTRL, with the divider's input as load
* ----------------------------------------------------------------------------
* divider_band7_setup.spice includes the models and cells and sets the .param
* values vc_low, vc_step and points. The deck runs 12 ns at each of the points
* from vc_low up in steps of vc_step and writes band7_pK.txt for point K.

.include divider_band7_setup.spice

.param vc = {vc_low}
.csparam vc_low={vc_low} vc_step={vc_step} points={points}

vdd      vdd      0        {vdd}
vctl     vctl_src 0        {vc}
rctl     vctl_src vctrl    1k
rbit0    vdd      band0    1k
rbit1    vdd      band1    1k
rbit2    vdd      band2    1k
xbias    vdd 0 vctrl vbn band0 band1 band2                   biasgen
xvbuf    vdd 0 vctrl vbn vbp band0 band1 band2               vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn           ring
xd2s     vdd 0 vbn outp outn clk                             d2s
xdivin   clk 0 0 vdd vdd clkb                                sky130_fd_sc_hd__inv_2
cw_clk   clk      0        6f

.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}
.options method=trap

.control
set wr_singlescale
let k = 0
while k < points
  let v = vc_low + k*vc_step
  alterparam vc = $&v
  reset
  tran 20p 12n 0 20p
  set index = $&k
  wrdata band7_p{$index}.txt v(outp)-v(outn) v(clk)
  let k = k + 1
end
.endc
.end
