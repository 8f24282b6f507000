* fit_oscillator: ring at its DC bias, with a step on VBP alone
* ----------------------------------------------------------------------------
* fit_oscillator.sp  Model fit, oscillator of one band over the VCTRL grid
* ----------------------------------------------------------------------------
* fit_oscillator_setup.spice includes the models and cells and sets the .param
* values band, vbn0 to vbn4 and vbp0 to vbp4 (the bias deck's five points),
* step_up, step_down, vbp_step, tstep and tstop. The deck runs the ring at
* each point and writes oscillator_bB_pK.txt for band B and point K.

.include fit_oscillator_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}
.csparam band={band} tstep={tstep} tstop={tstop}
.csparam vbn0={vbn0} vbn1={vbn1} vbn2={vbn2} vbn3={vbn3} vbn4={vbn4}
.csparam vbp0={vbp0} vbp1={vbp1} vbp2={vbp2} vbp3={vbp3} vbp4={vbp4}

vdd      vdd      0         {vdd}
vsring   vdd      vdd_ring  0

* band code, static, through 1 kohm
vband0   band0_source 0     {bit0*vdd}
rband0   band0_source band0 1k
vband1   band1_source 0     {bit1*vdd}
rband1   band1_source band1 1k
vband2   band2_source 0     {bit2*vdd}
rband2   band2_source band2 1k

* VBN held, VBP stepped up and down around its DC value
vbn      vbn      0         {vbn0}
vbp      vbp      0         {vbp0}
vstep    vbp_ring vbp       pwl(0 0 {step_up} 0 {step_up+50p} {vbp_step}
+                               {step_down} {vbp_step} {step_down+50p} {-vbp_step})

* ring with its next stage, started by a 60 fC kick
xring    vdd_ring 0 vbn vbp_ring band0 band1 band2 outp outn ring
xd2s     vdd 0 vbn outp outn clk d2s
cclk     clk      0         10f
ikick    0        xring.o1p pulse(0 200u 0.1n 50p 50p 0.3n 1)

.option method=trap

.control
set wr_singlescale
option numdgt=7
set band_code = $&band
let vbn_points = vector(5)
let vbp_points = vector(5)
let vbn_points[0] = vbn0
let vbn_points[1] = vbn1
let vbn_points[2] = vbn2
let vbn_points[3] = vbn3
let vbn_points[4] = vbn4
let vbp_points[0] = vbp0
let vbp_points[1] = vbp1
let vbp_points[2] = vbp2
let vbp_points[3] = vbp3
let vbp_points[4] = vbp4
let point = 0
while point < 5
  let vbn_now = vbn_points[point]
  let vbp_now = vbp_points[point]
  alter vbn dc = $&vbn_now
  alter vbp dc = $&vbp_now
  tran $&tstep $&tstop 0 $&tstep
  let diff = v(outp) - v(outn)
  let iring = i(vsring)
  set index = $&point
  wrdata oscillator_b{$band_code}_p{$index}.txt diff v(vbp_ring) v(vbn) iring
  let point = point + 1
end
.endc
.end
