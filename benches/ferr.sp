* ferr: ring, d2s and divider at a held VCTRL
* ----------------------------------------------------------------------------
* ferr.sp  Divider output frequency at one band and control voltage
* ----------------------------------------------------------------------------
* ferr_setup.spice includes the models and cells and sets the .param values
* band, divide, vc, tstop and tmax. The divider leaves reset at 20 ns, and the
* bench counts the ring's and fb's edges after it has settled.

.include ferr_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.param pcode={divide-16}
.param p0={pcode-2*floor(pcode/2)} p1={floor(pcode/2)-2*floor(pcode/4)}
+ p2={floor(pcode/4)-2*floor(pcode/8)} p3={floor(pcode/8)}

vdd      vdd      0         {vdd}

* VCTRL through 1 kohm onto a C1-sized capacitor, band code static
vctl     vctl_src 0         {vc}
rctl     vctl_src vctrl     1k
cctl     vctrl    vdd       14p
vbit0    bit0_src 0         {bit0*vdd}
rbit0    bit0_src band0     1k
vbit1    bit1_src 0         {bit1*vdd}
rbit1    bit1_src band1     1k
vbit2    bit2_src 0         {bit2*vdd}
rbit2    bit2_src band2     1k

* oscillator core, divider and its fb load
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring
xd2s     vdd 0 vbn outp outn clk                                d2s
cw_clk   clk      0         6f
vp0      p0       0         {p0*vdd}
vp1      p1       0         {p1*vdd}
vp2      p2       0         {p2*vdd}
vp3      p3       0         {p3*vdd}
vrsrc    rsrc     0         pwl(0 0 20n 0 20.05n {vdd})
xrs      rsrc 0 0 vdd vdd rst                                   sky130_fd_sc_hd__inv_1
xdiv     vdd 0 clk p0 p1 p2 p3 rst fb                           divider
xpfd     fb 0 vdd 0 0 vdd vdd q1                                sky130_fd_sc_hd__dfrtp_1
xld      fb 0 vdd 0 0 vdd vdd q2                                sky130_fd_sc_hd__dfrtp_1
cw_fb    fb       0         10f

.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}
.option method=trap
.tran 5p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ferr.txt v(outp)-v(outn) v(fb)
.endc
.end
