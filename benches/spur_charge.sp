* spur_charge: pump currents at the lock point with fb offset from ref
* ----------------------------------------------------------------------------
* spur_charge.sp  Charge of both pumps over a reference period
* ----------------------------------------------------------------------------
* spur_charge_setup.spice includes the models and cells and sets the .param
* values band, vc, rbias, tref, tfb, period and tstop. The bench runs the
* deck with fb on ref (tfb = tref) and once more with fb beside it, and reads
* the pumps' pulses over the last whole period.

.include spur_charge_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* ref and fb together through kit buffers
vref     rs       0         pulse(0 {vdd} {tref} 50p 50p {period/2} {period})
vfb      fs       0         pulse(0 {vdd} {tfb} 50p 50p {period/2} {period})
rref     rs       r0        50
rfb      fs       f0        50
xbr      r0 0 0 vdd vdd ref                                     sky130_fd_sc_hd__buf_2
xbf      f0 0 0 vdd vdd fb                                      sky130_fd_sc_hd__buf_2

* phase detector, lock detector and enable gate, hold latch cleared at the start
vpen     pens     0         {vdd}
varm     arms     0         {vdd}
vclr     clrs     0         pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpen     pens     pen       1k
rarm     arms     arm       1k
rclr     clrs     clear     1k
xen      hold pen 0 0 vdd vdd en                                sky130_fd_sc_hd__and2b_1
xpfd     vdd 0 ref fb en up upb dn dnb                          pfd
xld      vdd 0 ref fb up dn arm clear early late hold           lockdet

* VCTRL held at the lock point through rbias onto C1, with the bias that follows it
vctl     vcs      0         {vc}
rctl     vcs      vctrl     {rbias}
vbd0     bd0      0         {bit0*vdd}
vbd1     bd1      0         {bit1*vdd}
vbd2     bd2      0         {bit2*vdd}
xlpf     vdd 0 vctrl 0                                          lpf
xbg      vdd 0 vctrl vbn bd0 bd1 bd2                            biasgen
xvb      vdd 0 vctrl vbn vbp bd0 bd1 bd2                        vbuf

* pumps, cp1 into VCTRL and cp2 into vbuf's VBP, each through a current sense
xcp1     vdd 0 up upb dn dnb vbn vctrl o1 bd0 bd1 bd2           cp1
xcp2     vdd 0 up upb dn dnb vbn vctrl o2 bd0 bd1 bd2           cp2
vh1      o1       vctrl     0
vh2      o2       vbp       0

.option method=trap
.ic v(vctrl)={vc}
.tran 5p {tstop} 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata charge.txt i(vh1) i(vh2)
.endc
.end
