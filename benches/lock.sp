* lock: whole loop from preset codes with a reference phase step
* ----------------------------------------------------------------------------
* lock.sp  Closed-loop lock run of the whole PLL
* ----------------------------------------------------------------------------
* lock_setup.spice includes the models, the cells and the analog top, sets the
* solver options and the .param values band, divide, vctrl0, vbp0, vbn0,
* release, tref, tstop, tmax, aligning and pumping. The bench first runs this deck
* with aligning=1 and the reference parked, which stops at the first divider
* edge, then places the first reference edge the step away from that edge.
* With pumping=0 the pumps stay off, so the free loop's drift can be read.

.include lock_setup.spice

.param fref=25meg
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.param pcode={divide-16}
.param p0={pcode-2*floor(pcode/2)} p1={floor(pcode/2)-2*floor(pcode/4)}
+ p2={floor(pcode/4)-2*floor(pcode/8)} p3={floor(pcode/8)}

* ---------------------------------------------------------------- supplies
* the controller's drivers sit on their own rail, out of the IP's power
vdd      vdd_src  0         {vdd}
vsense   vdd_src  vdd       0
vctl     vdd_ctl  0         {vdd}

* --------------------------------------------------------------- reference
vref     ref_src  0         pulse(0 {vdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
rref     ref_src  ref       50

* ------------------------------------------------------------ static codes
* held controller outputs, modelled by their drive resistance
vband0   band0_s  0         {bit0*vdd}
vband1   band1_s  0         {bit1*vdd}
vband2   band2_s  0         {bit2*vdd}
rband0   band0_s  band0     1k
rband1   band1_s  band1     1k
rband2   band2_s  band2     1k
vp0      p0_s     0         {p0*vdd}
vp1      p1_s     0         {p1*vdd}
vp2      p2_s     0         {p2*vdd}
vp3      p3_s     0         {p3*vdd}
rp0      p0_s     p0        1k
rp1      p1_s     p1        1k
rp2      p2_s     p2        1k
rp3      p3_s     p3        1k
rpreset  0        preset    1k
rarm     0        arm       1k
rduty    0        duty_en   1k

* -------------------------------------------------------- switching controls
* pump_en rises and div_rst and clear fall at release, each through a kit
* buffer as the controller's output stage. clear is held high until then
* because the lock detector's latch powers up in either state.
vpump    pump_src 0         pwl(0 0 {release} 0 {release+100p} {pumping*vdd})
vrst     rst_src  0         pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vclear   clr_src  0         pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpump    pump_src pump_in   1k
rrst     rst_src  rst_in    1k
rclear   clr_src  clr_in    1k
xpump    pump_in  0 0 vdd_ctl vdd_ctl pump_en                  sky130_fd_sc_hd__buf_2
xrst     rst_in   0 0 vdd_ctl vdd_ctl div_rst                  sky130_fd_sc_hd__buf_2
xclear   clr_in   0 0 vdd_ctl vdd_ctl clear                    sky130_fd_sc_hd__buf_2

* --------------------------------------------------------------------- core
xdut     vdd 0 ref clk_out fb band0 band1 band2 p0 p1 p2 p3 pump_en preset div_rst arm clear duty_en
+        duty_lo duty_hi early late hold sbpll_core
cclk_out clk_out  0         200f

* preset codes and voltages at the lock point of the band
.ic v(xdut.vctrl)={vctrl0} v(xdut.vbp)={vbp0} v(xdut.vbn)={vbn0}
+   v(xdut.outp)={vdd} v(xdut.outn)={vctrl0}

.save v(xdut.ref_buf) v(fb) i(vsense) v(xdut.vctrl) v(xdut.vbp) v(xdut.clk)
.tran 5p {tstop} 0 {tmax}
.csparam aligning={aligning} release_time={release} half_supply={vdd/2}

.control
set wr_singlescale
set wr_vecnames
* the alignment run stops once fb rises after release
if aligning > 0
  stop when time > $&release_time when v(fb) > $&half_supply
end
run
wrdata lock.txt v(xdut.ref_buf) v(fb) i(vsense) v(xdut.vctrl) v(xdut.vbp) v(xdut.clk)
.endc
.end
