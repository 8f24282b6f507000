* ref_delay: delay of the reference path from the lock bench's source to ref_buf
* ----------------------------------------------------------------------------
* ref_delay.sp  Reference source to ref_buf delay at one corner
* ----------------------------------------------------------------------------
* ref_delay_setup.spice includes the models and cells. The source, its 50 ohm,
* the kit buffer and the wire load are those of the lock bench and the analog
* top, and the pfd and lockdet inputs load ref_buf. The delay runs from the
* start of the source's ramp to ref_buf at mid-supply, so the lock bench can
* place the source that much ahead of the edge it wants at the PFD.

.include ref_delay_setup.spice

.param fref=25meg tref=2n

* ---------------------------------------------------------------- supplies
vdd      vdd      0         {vdd}

* --------------------------------------------------------------- reference
vref     ref_src  0         pulse(0 {vdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
rref     ref_src  ref       50
xrefbuf  ref 0 0 vdd vdd ref_buf                                sky130_fd_sc_hd__buf_2
cw_ref_buf ref_buf 0        8f

* ------------------------------------------------------------- static inputs
* fb stays low and the PFD enabled, so UP rises after the edge as it does in a lock run
vhigh    high_src 0         {vdd}
rfb      0        fb        1k
ren      high_src en        1k
rarm     0        arm       1k
rclear   0        clear     1k

* -------------------------------------------------------------------- loads
xpfd     vdd 0 ref_buf fb en up upb dn dnb                      pfd
xlockdet vdd 0 ref_buf fb up dn arm clear early late hold       lockdet
cw_fb    fb       0         10f
cw_up    up       0         4f
cw_upb   upb      0         4f
cw_dn    dn       0         4f
cw_dnb   dnb      0         4f

.tran 1p {tref+2n} 0 5p
.csparam tref={tref} half_supply={vdd/2}

.control
run
meas tran buffered when v(ref_buf)=$&half_supply rise=1
let ref_delay_ns = (buffered - $&tref)*1e9
print ref_delay_ns
.endc
.end
