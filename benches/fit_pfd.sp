* fit_pfd: PFD reset delay, ref then fb 1 ns later
* ----------------------------------------------------------------------------
* fit_pfd.sp  Model fit, delay from the later input edge to the end of UP
* ----------------------------------------------------------------------------
* fit_pfd_setup.spice includes the models and cells and sets the .param value
* vctrl, which biases the pumps that load the PFD.

.include fit_pfd_setup.spice

.param ref_at=1n fb_at=2n edge=100p

vdd      vdd      0         {vdd}
vctl     vctrl    0         {vctrl}
xbias    vdd 0 vctrl vbn 0 0 {vdd} biasgen

* PFD with its pumps as load, ref then fb through 50 ohm
vref     ref_source 0       pwl(0 0 {ref_at} 0 {ref_at+edge} {vdd})
vfb      fb_source 0        pwl(0 0 {fb_at} 0 {fb_at+edge} {vdd})
rref     ref_source ref     50
rfb      fb_source fb       50
xpfd     vdd 0 ref fb vdd up upb dn dnb pfd
xcp1     vdd 0 up upb dn dnb vbn vctrl vctrl 0 0 {vdd} cp1
xcp2     vdd 0 up upb dn dnb vbn vctrl vbp 0 0 {vdd} cp2
xbuf     vdd 0 vctrl vbn vbp 0 0 {vdd} vbuf

.option method=trap
.tran 5p {fb_at+3n} 0 10p

.control
run
wrdata pfd.txt v(fb) v(up)
.endc
.end
