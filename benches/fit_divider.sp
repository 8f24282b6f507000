* fit_divider: divider delay from the release of its reset
* ----------------------------------------------------------------------------
* fit_divider.sp  Model fit, first fb edge after the reset is released
* ----------------------------------------------------------------------------
* fit_divider_setup.spice includes the models and cells and sets the .param
* values period, the clock's period, and divide, the modulus (16 to 31).
* The reset is released 2.3 periods in, during the clock's high phase.

.include fit_divider_setup.spice

.param release_at={2.3*period}
.param pcode={divide-16}
.param p0={pcode-2*floor(pcode/2)} p1={floor(pcode/2)-2*floor(pcode/4)}
+ p2={floor(pcode/4)-2*floor(pcode/8)} p3={floor(pcode/8)}

vdd      vdd      0         {vdd}

* clock through kit inverters, reset released by a kit inverter
vclock   clock_source 0     pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
xc1      clock_source 0 0 vdd vdd clock_inv sky130_fd_sc_hd__inv_2
xc2      clock_inv 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrelease release  0         pwl(0 0 {release_at} 0 {release_at+50p} {vdd})
xrs      release 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
vp0      p0       0         {p0*vdd}
vp1      p1       0         {p1*vdd}
vp2      p2       0         {p2*vdd}
vp3      p3       0         {p3*vdd}
xdivider vdd 0 clk p0 p1 p2 p3 rst fb divider

* fb load: PFD and lock detector clock pins
xload1   fb 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xload2   fb 0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
cw_fb    fb       0         10f

.option method=trap
.tran 10p {release_at+(divide+2)*period} 0 20p

.control
run
wrdata divider.txt v(rst) v(fb)
.endc
.end
