* jitter_gain: oscillator gains from VBP and from the ring's tail bias
* ----------------------------------------------------------------------------
* jitter_gain.sp  Ring frequency under test currents into its bias nodes
* ----------------------------------------------------------------------------
* jitter_gain_setup.spice includes the models and cells and sets the .param
* values band, vc, cload, cdivider, window, inject and tstep. The run holds
* five windows: none, inject and -inject into VBP, then inject and -inject
* into the tail bias (xring.vbnr), each step taking 50 ps.

.include jitter_gain_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k

* control voltage through 1 kohm onto the loop's C1 value
vctl     vctl_src 0         {vc}
rctl     vctl_src vctrl     1k
cctl     vctrl    vdd       23p

* bias and ring
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

* Next stages are the converter and the output buffer. The divider's clock pin is
* a capacitor, because its switching would slow every run and moves no edge here.
xd2s     vdd 0 vbn outp outn clk                                d2s
xout     vdd 0 clk clk_out                                      outbuf
cout     clk_out  0         {cload}
cdivider clk      0         {cdivider}

* test currents
iinject_vbp  0 vbp          pwl(0 0 {window} 0 {window+50p} {inject} {2*window} {inject}
+                           {2*window+50p} {-inject} {3*window} {-inject} {3*window+50p} 0 {4*window} 0
+                           {4*window+50p} 0 {5*window} 0)
iinject_tail 0 xring.vbnr   pwl(0 0 {window} 0 {window+50p} 0 {2*window} 0
+                           {2*window+50p} 0 {3*window} 0 {3*window+50p} {inject} {4*window} {inject}
+                           {4*window+50p} {-inject} {5*window} {-inject})

.ic v(outp)={vdd} v(outn)={vc} v(vctrl)={vc}
.option method=trap
.tran {tstep} {5*window} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(outp) - v(outn)
wrdata gain.txt diff v(vbp) v(xring.vbnr)
.endc
.end
