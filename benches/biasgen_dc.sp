* biasgen_dc: replica error and amplifier headroom over the vctrl window
* ----------------------------------------------------------------------------
* biasgen_dc.sp  Replica and vbuf error against VCTRL, every band
* ----------------------------------------------------------------------------

.param bit0=0 bit1=0 bit2=0

* supply and control voltage
vdd      vdd      0        {vdd}
vctl     vctrl    0        0.7

* band code, static, through 1 kohm
vbit0    bit0_src 0        {bit0*vdd}
vbit1    bit1_src 0        {bit1*vdd}
vbit2    bit2_src 0        {bit2*vdd}
rbit0    bit0_src band0    1k
rbit1    bit1_src band1    1k
rbit2    bit2_src band2    1k

* bias, and the ring as the load of vbn and vbp
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring

* The start-up latch is bistable wherever its sense is off, so each sweep
* starts it in its power-up state (kick on). Inside the window the sense must
* set it, and startup_on reads both the sense and the latch.
.nodeset v(xbias.rel)=0 v(xbias.relb)={vdd}

.control
set noaskquit

* window 0.45 V to VDD - 0.75 V, 10 mV steps
let vlow = 0.45
let vhigh = @vdd[dc] - 0.75
let replica_worst = 0
let vbp_worst = 0
let startup_on = 0
let margin_low = 10
let margin_high = 10
let readable = 1

foreach b 0 4 7
  let code = $b
  let b2 = floor(code / 4)
  let b1 = floor((code - 4 * b2) / 2)
  let b0 = code - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset

  * amplifier devices whose saturation margin is judged; reset drops saves
  save all
  save @m.xbias.xma1.msky130_fd_pr__pfet_01v8[vds]  @m.xbias.xma1.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xbias.xma2.msky130_fd_pr__pfet_01v8[vds]  @m.xbias.xma2.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xbias.xmam1.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmam1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmam2.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmam2.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds]  @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds]  @m.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds]  @m.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds]  @m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xbias.xmo.msky130_fd_pr__pfet_01v8[vds]   @m.xbias.xmo.msky130_fd_pr__pfet_01v8[vdsat]
  dc vctl $&vlow $&vhigh 0.01

  * replica, buffer and start-up
  let replica = abs(v(xbias.a) - v(vctrl))
  let buffer = abs(v(vbp) - v(vctrl))
  let sense_off = v(xbias.sn) gt (v(vdd) / 2)
  let kick_on = v(xbias.rel) lt (v(vdd) / 2)
  let r = vecmax(replica)
  let u = vecmax(buffer)
  let s = vecmax(sense_off) + vecmax(kick_on)
  echo band $b replica error $&r V, vbp error $&u V
  if r gt replica_worst
    let replica_worst = r
  end
  if u gt vbp_worst
    let vbp_worst = u
  end
  if s gt 0
    let startup_on = startup_on + 1
  end

  * the sweep must end at the window's top
  let points = length(replica)
  let last = points - 1
  let swept = v(vctrl)
  let top = swept[last]
  if abs(top - vhigh) gt 0.005
    echo ERROR: sweep ends at $&top V, not at $&vhigh V
    let readable = 0
  end

  * VDS - VDSAT of each device at both ends; a missing vector stays at -1
  foreach dev xma1.msky130_fd_pr__pfet_01v8 xma2.msky130_fd_pr__pfet_01v8 xmam1.msky130_fd_pr__nfet_01v8 xmam2.msky130_fd_pr__nfet_01v8 xmn3.msky130_fd_pr__nfet_01v8 xmn4.msky130_fd_pr__nfet_01v8 xmp3.msky130_fd_pr__pfet_01v8 xmp4.msky130_fd_pr__pfet_01v8 xmo.msky130_fd_pr__pfet_01v8
    let found = -1
    let found = length(@m.xbias.{$dev}[vds]) + length(@m.xbias.{$dev}[vdsat])
    if found ne 2 * points
      echo ERROR: no vds or vdsat of $dev
      let readable = 0
    else
      let vds_dev = abs(@m.xbias.{$dev}[vds])
      let vdsat_dev = abs(@m.xbias.{$dev}[vdsat])
      if vecmin(vdsat_dev) le 0
        echo ERROR: vdsat of $dev reads zero
        let readable = 0
      end
      let margin = vds_dev - vdsat_dev
      let at_low = margin[0]
      let at_high = margin[last]
      echo band $b $dev margin $&at_low V at vctrl $&vlow, $&at_high V at $&vhigh
      if at_low lt margin_low
        let margin_low = at_low
      end
      if at_high lt margin_high
        let margin_high = at_high
      end
    end
  end
end

let replica_err_mv = 1000 * replica_worst
let vbp_err_mv = 1000 * vbp_worst
echo replica_err_mv = $&replica_err_mv
echo vbp_err_mv = $&vbp_err_mv
echo startup_on = $&startup_on

* no margin figure unless every device was read
if readable eq 1
  let sat_margin_low_v = margin_low
  let sat_margin_high_v = margin_high
  let sat_margin_v = margin_low
  if margin_high lt margin_low
    let sat_margin_v = margin_high
  end
  echo sat_margin_low_v = $&sat_margin_low_v
  echo sat_margin_high_v = $&sat_margin_high_v
  echo sat_margin_v = $&sat_margin_v
else
  echo ERROR: saturation margins not read, no margin figure printed
end
.endc
.end
