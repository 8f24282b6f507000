* =============================================================================
* sbpll_core.spice  Analog top of the self-biased ring PLL
* =============================================================================

.subckt sbpll_core vdd vss ref clk_out fb band0 band1 band2 p0 p1 p2 p3
+ pump_en preset div_rst arm clear duty_en duty_lo duty_hi early late hold

* ------------------------------------------------------------------ reference
xrefbuf   ref vss vss vdd vdd ref_buf          sky130_fd_sc_hd__buf_2
xenable   hold pump_en vss vss vdd vdd pfd_en  sky130_fd_sc_hd__and2b_1

* ------------------------------------------------------------ phase detection
xpfd      vdd vss ref_buf fb pfd_en up upb dn dnb                  pfd
xlockdet  vdd vss ref_buf fb up dn arm clear early late hold       lockdet

* -------------------------------------------------------- pumps and filter
* cp1 integrates on C1, cp2 drives the 1/gm output of vbuf (the filter resistor)
xcp1      vdd vss up upb dn dnb vbn vctrl vctrl band0 band1 band2  cp1
xcp2      vdd vss up upb dn dnb vbn vctrl vbp band0 band1 band2    cp2
xlpf      vdd vss vctrl preset                                     lpf

* ------------------------------------------------------------------ bias
xbiasgen  vdd vss vctrl vbn band0 band1 band2                      biasgen
xvbuf     vdd vss vctrl vbn vbp band0 band1 band2                  vbuf

* ---------------------------------------------------------- oscillator path
xring     vdd vss vbn vbp band0 band1 band2 outp outn              ring
xd2s      vdd vss vbn outp outn clk                                d2s
xoutbuf   vdd vss clk clk_out                                      outbuf
xdivider  vdd vss clk p0 p1 p2 p3 div_rst fb                       divider
xdutymon  vdd vss clk_out duty_en duty_lo duty_hi                  dutymon

* ---------------------------------------------------------- top wire loads
* 0.1 fF/um of estimated route between blocks
cw_ref_buf  ref_buf  vss 8f
cw_fb       fb       vss 10f
cw_up       up       vss 4f
cw_upb      upb      vss 4f
cw_dn       dn       vss 4f
cw_dnb      dnb      vss 4f
cw_vctrl    vctrl    vss 8f
cw_vbn      vbn      vss 10f
cw_vbp      vbp      vss 10f
cw_clk      clk      vss 6f
cw_clk_out  clk_out  vss 10f

.ends sbpll_core
