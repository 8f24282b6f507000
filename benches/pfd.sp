* pfd  phase detector, dead zone and lock detector

* =============================================================================
* pfd.sp  Reset pulse, dead zone, enable and lock detector flags
* =============================================================================

.param dt=0 stop=0 penable=1 vc=0.75 reclear=1u period=40n
.csparam halfvdd={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Clocks through kit buffers
* -----------------------------------------------------------------------------
* ref stops after its first rising edge when stop=1, fb keeps running

vref rs 0 pwl(0 0 2n 0 2.05n {vdd} {2n+period/2} {vdd} {2.05n+period/2} 0
+ {2n+period+stop*1u} 0 {2.05n+period+stop*1u} {vdd}
+ {2n+1.5*period+stop*1u} {vdd} {2.05n+1.5*period+stop*1u} 0)
vfb  fs 0 pulse(0 {vdd} {2n+dt} 50p 50p {period/2} {period})
rref rs r0 50
rfb  fs f0 50
xbr r0 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbf f0 0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
xbs r0 0 0 vdd vdd refs sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Phase detector, lock detector and enable gate
* -----------------------------------------------------------------------------
* The hold latch powers up in either state, so clear is pulsed at the start
* of every run, as the sequencer does at reset, and again after the stopped
* reference. The enable gate is the core's and2b. The sampling flip-flops,
* which stand in for the controller, hang on a buffer of their own, so ref
* and fb reach the phase detector with equal loads.

vpen pens 0 {vdd*penable}
varm arms 0 {vdd}
vclr clrs 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {reclear} 0 {reclear+0.1n} {vdd})
rpen pens pen 1k
rarm arms arm 1k
rclr clrs clear 1k
xen hold pen 0 0 vdd vdd en sky130_fd_sc_hd__and2b_1
xpfd vdd 0 ref fb en up upb dn dnb pfd
xld  vdd 0 ref fb up dn arm clear early late hold lockdet
xse  refs early 0 0 vdd vdd earlyq sky130_fd_sc_hd__dfxtp_1
xsl  refs late  0 0 vdd vdd lateq  sky130_fd_sc_hd__dfxtp_1
xsh  refs hold  0 0 vdd vdd holdq  sky130_fd_sc_hd__dfxtp_1

* -----------------------------------------------------------------------------
* Bias and pumps, band 4 unless the band sources are altered
* -----------------------------------------------------------------------------
* VCTRL is set through 100 kohm onto C1, so it holds over a run while cp1's
* charge is taken from the sense source in series with its output. cp2 drives
* vbuf's VBP through its own sense source.

vctl vcs 0 {vc}
rctl vcs vctrl 100k
vbd0 bd0 0 0
vbd1 bd1 0 0
vbd2 bd2 0 {vdd}
xlpf vdd 0 vctrl 0 lpf
xbg  vdd 0 vctrl vbn bd0 bd1 bd2 biasgen
xvb  vdd 0 vctrl vbn vbp bd0 bd1 bd2 vbuf
xcp1 vdd 0 up upb dn dnb vbn vctrl o1 bd0 bd1 bd2 cp1
xcp2 vdd 0 up upb dn dnb vbn vctrl o2 bd0 bd1 bd2 cp2
vh1 o1 vctrl 0
vh2 o2 vbp 0

.control
set noaskquit
set half = "$&halfvdd"
echo "dt_ps charge_fc up_ns dn_ns early late hold cp2_fc vbp_mv" > pfd.dat

* End times sit 3.7 ps off the 5 ps grid of the edges. A run whose 20 ps steps
* land a few ULP short of its end otherwise aborts on a vanishing last step.
* The charge runs use a 10 ns reference period to keep the bench short. cp2's
* idle current is taken over 5 ns before the second edge and removed from
* the 9 ns after it. VBP's peak-to-peak is taken over the same 9 ns.

* phase error sweep, 10 ns reference period
alterparam period = 10n
foreach delay 0 5 -5 10 -10 20 -20 50 -50 100 -100 500 -500
  alterparam dt = {$delay*1e-12}
  reset
  tran 5p 20.3037n 0 20p
  meas tran charge integ i(vh1) from=8n to=20n
  meas tran upw trig v(up) val=$half rise=2 targ v(up) val=$half fall=2
  meas tran dnw trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
  meas tran earlyv find v(early) at=19.5n
  meas tran latev find v(late) at=19.5n
  meas tran holdv max v(hold) from=5n to=19.5n
  meas tran idle2 integ i(vh2) from=6n to=11n
  meas tran kick2 integ i(vh2) from=11n to=20n
  meas tran vbptop max v(vbp) from=11n to=20n
  meas tran vbpbottom min v(vbp) from=11n to=20n
  let qfc = charge*1e15
  let q2fc = (kick2 - idle2*1.8)*1e15
  let vbpmv = (vbptop - vbpbottom)*1e3
  let upns = upw*1e9
  let dnns = dnw*1e9
  echo "$delay $&qfc $&upns $&dnns $&earlyv $&latev $&holdv $&q2fc $&vbpmv" >> pfd.dat
end
alterparam period = 40n

* window edges, one comparison each
echo "dt_ps early late hold" > pfdwin.dat
foreach delay 150 -150 200 -200 250 -250 300 -300 350 -350
  alterparam dt = {$delay*1e-12}
  reset
  tran 5p 8.0037n 0 20p
  meas tran earlyv find v(early) at=7.5n
  meas tran latev find v(late) at=7.5n
  meas tran holdv max v(hold) from=2n to=7.5n
  echo "$delay $&earlyv $&latev $&holdv" >> pfdwin.dat
end

* stopped reference
alterparam dt = 0
alterparam stop = 1
alterparam reclear = 55n
reset
tran 5p 70.0037n 0 20p
meas tran holdt trig v(fb) val=$half rise=2 targ v(hold) val=$half rise=1
meas tran dnlast trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
meas tran holdend find v(hold) at=68n
let holdns = holdt*1e9
let dnlastns = dnlast*1e9
echo "stop $&holdns $&dnlastns $&holdend" > pfdstop.dat

* enable low
alterparam stop = 0
alterparam reclear = 1u
alterparam dt = 2e-9
alterparam penable = 0
reset
tran 5p 45.3037n 0 20p
meas tran upmax max v(up) from=5n to=45n
meas tran dnmax max v(dn) from=5n to=45n
echo "enable $&upmax $&dnmax" > pfden.dat

* static offset over VCTRL in bands 0 and 7, 10 ns reference period
* Each point is set by alter after the reset, since reset rereads the deck.
* The kick margin keeps every lock point below VDD - 1.0 V, which is the top
* of the sweep.

echo "band vctrl dt_ps charge_fc cp2_fc vbp_mv" > pfdoff.dat
set supplyv = "$&supply"
alterparam penable = 1
alterparam period = 10n
setplot const
let vlow = 0.45
let vhigh = supply - 1.0
foreach band 0 7
  foreach where 0 1 2
    setplot const
    let vnow = vlow + $where * (vhigh - vlow) / 2
    set vset = "$&vnow"
    foreach delay -60 0 60
      alterparam dt = {$delay*1e-12}
      reset
      alter vctl dc = $vset
      if $band = 7
        alter vbd0 dc = $supplyv
        alter vbd1 dc = $supplyv
        alter vbd2 dc = $supplyv
      else
        alter vbd0 dc = 0
        alter vbd1 dc = 0
        alter vbd2 dc = 0
      end
      tran 5p 20.3037n 0 20p
      meas tran charge integ i(vh1) from=8n to=20n
      meas tran idle2 integ i(vh2) from=6n to=11n
      meas tran kick2 integ i(vh2) from=11n to=20n
      meas tran vheld find v(vctrl) at=10n
      meas tran vbptop max v(vbp) from=11n to=20n
      meas tran vbpbottom min v(vbp) from=11n to=20n
      let qfc = charge*1e15
      let q2fc = (kick2 - idle2*1.8)*1e15
      let vbpmv = (vbptop - vbpbottom)*1e3
      echo "$band $&vheld $delay $&qfc $&q2fc $&vbpmv" >> pfdoff.dat
    end
  end
end
.endc
.end
