* bias_noise: noise on VBP at 1 MHz over the VCTRL window
* ----------------------------------------------------------------------------
* bias_noise.sp  VBP noise from biasgen, vbuf and the idle pumps
* ----------------------------------------------------------------------------

.param bit0=0 bit1=0 bit2=0

vdd      vdd      0        {vdd}
vctl     vctrl    0        0.7 ac 1

* band code, static, through 1 kohm
vbit0    bit0_src 0        {bit0*vdd}
vbit1    bit1_src 0        {bit1*vdd}
vbit2    bit2_src 0        {bit2*vdd}
rbit0    bit0_src band0    1k
rbit1    bit1_src band1    1k
rbit2    bit2_src band2    1k

* bias, with the ring at rest as the load of VBN and VBP
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

* idle pumps on VCTRL and VBP, driven by kit inverters
vup_hold up_hold_in 0      0
xupb     up_hold_in 0 0 vdd vdd upb_hold                        sky130_fd_sc_hd__inv_2
xup      upb_hold 0 0 vdd vdd up_hold                           sky130_fd_sc_hd__inv_2
vdn_hold dn_hold_in 0      0
xdnb     dn_hold_in 0 0 vdd vdd dnb_hold                        sky130_fd_sc_hd__inv_2
xdn      dnb_hold 0 0 vdd vdd dn_hold                           sky130_fd_sc_hd__inv_2
xcp1     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vctrl band0 band1 band2 cp1
xcp2     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp band0 band1 band2   cp2

* test currents for the gains to VBP, open but in their own ac runs
iprb_vbn  0        vbn      dc 0 ac 0
iprb_rt   xbias.rt 0        dc 0 ac 0
iprb_bt   xbuf.bt  0        dc 0 ac 0
iprb_vbp  vdd      vbp      dc 0 ac 0

* The start-up latch is bistable where its sense is off, so every operating
* point starts it in its power-up state, as in biasgen_dc.
.nodeset v(xbias.rel)=0 v(xbias.relb)={vdd}

.control
set noaskquit

* VCTRL held by its source, so the noise is biasgen's, vbuf's and the pumps'.
* Vectors live in their own plot, so the running figures are kept in const.
setplot const
let vtop = @vdd[dc] - 0.75
let points = vector(3)
let points[0] = 0.45
let points[1] = (0.45 + vtop) / 2
let points[2] = vtop
let kicking = 0
let worst = 0
let worst_band = -1
let worst_vctrl = 0
let runs = 0
echo "* bias_noise points, worst point and gain probes" > bias_noise.dat

foreach b 0 4 7
  let code = $b
  let b2 = floor(code / 4)
  let b1 = floor((code - 4 * b2) / 2)
  let b0 = code - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2

  reset
  foreach k 0 1 2
    setplot const
    let vc = points[$k]
    set vcv = "$&vc"
    alter vctl dc = $vcv

    * the start-up must have let go, or the noise is not the bias's at lock
    op
    let bias = v(vbp)
    let kick_on = v(xbias.rel) lt (v(vdd) / 2)
    set kick = "$&kick_on"
    echo band $b vctrl $vcv V vbp $&bias V start-up kicking $&kick_on
    setplot const
    let kicking = kicking + $kick
    noise v(vbp) vctl dec 1 1e6 1e7 1
    setplot previous
    let spot = 1e9 * onoise_spectrum[0]
    set density = "$&spot"
    setplot const
    let density = $density
    echo band $b vctrl $vcv V vbp noise $&density nV/rtHz
    let runs = runs + 1

    * VBN and VBP following VCTRL, the gain from VBN to VBP by every path and
    * through vbuf's tail alone, and vbuf's tail and load at this point
    let gm_tail = @m.xbuf.xmtb.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb0.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb1.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb2.msky130_fd_pr__nfet_01v8[gm]
    let id_tail = @m.xbuf.xmtb.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmtb0.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmtb1.msky130_fd_pr__nfet_01v8[id] + @m.xbuf.xmtb2.msky130_fd_pr__nfet_01v8[id]
    let gm_load = @m.xbuf.xmldb.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb0.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb0.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb1.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb1.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb2.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb2.msky130_fd_pr__pfet_01v8[gm]
    ac lin 1 1e6 1e6
    let follow_vbn = mag(v(vbn)) / mag(v(vctrl))
    let follow_vbp = mag(v(vbp)) / mag(v(vctrl))
    set follow = "$&follow_vbn $&follow_vbp"
    alter vctl acmag = 0
    alter iprb_vbn acmag = 1
    ac lin 1 1e6 1e6
    let through = mag(v(vbp)) / mag(v(vbn))
    set gain = "$&through"
    alter iprb_vbn acmag = 0
    alter iprb_bt acmag = 1
    ac lin 1 1e6 1e6
    let transfer = mag(v(vbp))
    set zvbp = "$&transfer"
    alter iprb_bt acmag = 0
    alter vctl acmag = 1
    setplot const
    let own = gm_tail * $zvbp
    echo "point $b $vcv $&density $gain $&own $follow $&gm_tail $&id_tail $&gm_load" >> bias_noise.dat
    if density gt worst
      let worst = density
      let worst_band = code
      let worst_vctrl = vc
    end
  end
end

echo "worst $&worst_band $&worst_vctrl $&worst" >> bias_noise.dat

* Worst point again, with each device's own spectrum written out. ngspice
* leaves the integrated noise as the current plot, so the spectra are written
* from the plot before it.
let code = worst_band
let b2 = floor(code / 4)
let b1 = floor((code - 4 * b2) / 2)
let b0 = code - 4 * b2 - 2 * b1
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
reset
setplot const
set vcv = "$&worst_vctrl"
alter vctl dc = $vcv
op
noise v(vbp) vctl dec 1 1e6 1e7 1
setplot previous
write bias_noise_worst.raw

* each probe's device gm, and its current's transimpedance to VBP
setplot const
let gm_rt = @m.xbias.xmtr.msky130_fd_pr__nfet_01v8[gm]
let gm_bt = @m.xbuf.xmtb.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb0.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb1.msky130_fd_pr__nfet_01v8[gm] + @m.xbuf.xmtb2.msky130_fd_pr__nfet_01v8[gm]
let gm_vbp = @m.xbuf.xmldb.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb0.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb0.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb1.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb1.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmldb2.msky130_fd_pr__pfet_01v8[gm] + @m.xbuf.xmlcb2.msky130_fd_pr__pfet_01v8[gm]
alter vctl acmag = 0
alter iprb_rt acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(vbp))
set zvbp = "$&transfer"
alter iprb_rt acmag = 0
setplot const
echo "probe replica_tail $&gm_rt $zvbp" >> bias_noise.dat

alter iprb_bt acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(vbp))
set zvbp = "$&transfer"
alter iprb_bt acmag = 0
setplot const
echo "probe vbuf_tail $&gm_bt $zvbp" >> bias_noise.dat

alter iprb_vbp acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(vbp))
set zvbp = "$&transfer"
alter iprb_vbp acmag = 0
setplot const
echo "probe vbuf_load $&gm_vbp $zvbp" >> bias_noise.dat

alter vctl acmag = 1

echo runs = $&runs
echo worst_band = $&worst_band
echo worst_vctrl_v = $&worst_vctrl
if kicking eq 0
  let vbp_1mhz_nv = worst
  echo vbp_1mhz_nv = $&vbp_1mhz_nv
else
  echo ERROR: the start-up still kicked VBN at $&kicking points, no noise figure printed
end
.endc
.end
