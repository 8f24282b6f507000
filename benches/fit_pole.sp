* fit_pole: pole of the VBP node, loaded by the ring's gates
* ----------------------------------------------------------------------------
* fit_pole.sp  Model fit, VBP's impedance at two frequencies in each band
* ----------------------------------------------------------------------------
* fit_pole_setup.spice includes the models and cells and sets the .param
* values vctrl, bands, ac_low and ac_high. bands holds the measured bands as
* a mask (bit K for band K), and the deck writes one row of pole.txt for each.

.include fit_pole_setup.spice

.csparam bands={bands} supply={vdd} ac_low={ac_low} ac_high={ac_high}

vdd      vdd      0         {vdd}
vctl     vctrl    0         {vctrl}

* band code through 1 kohm, set for each band below
vband0   band0_source 0     0
rband0   band0_source band0 1k
vband1   band1_source 0     0
rband1   band1_source band1 1k
vband2   band2_source 0     0
rband2   band2_source band2 1k

xbias    vdd 0 vctrl vbn band0 band1 band2 biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2 vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn ring
vup_hold up_hold_in 0 0
xupb_hold up_hold_in 0 0 vdd vdd upb_hold sky130_fd_sc_hd__inv_2
xup_hold upb_hold 0 0 vdd vdd up_hold sky130_fd_sc_hd__inv_2
vdn_hold dn_hold_in 0 0
xdnb_hold dn_hold_in 0 0 vdd vdd dnb_hold sky130_fd_sc_hd__inv_2
xdn_hold dnb_hold 0 0 vdd vdd dn_hold sky130_fd_sc_hd__inv_2
xcp2     vdd 0 up_hold upb_hold dn_hold dnb_hold vbn vctrl vbp band0 band1 band2 cp2
itest    0 vbp dc 0 ac 1

* The ring at rest sits on its unstable balance point, where VBP's impedance shows the
* ring's gain. One stage is held at the ends of its swing to open the loop.
vholdp   xring.o1p 0        {vdd}
vholdn   xring.o1n 0        {vctrl}

.control
option numdgt=7
echo band zlow zhigh > pole.txt
let band = 0
let rest = bands
while rest > 0
  let chosen = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  if chosen > 0
    let level0 = (band - 2*floor(band/2)) * supply
    let level1 = (floor(band/2) - 2*floor(band/4)) * supply
    let level2 = floor(band/4) * supply
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    ac lin 1 $&ac_low $&ac_low
    let zlow = abs(v(vbp))
    set zlow = "$&zlow"
    ac lin 1 $&ac_high $&ac_high
    let zhigh = abs(v(vbp))
    set zhigh = "$&zhigh"
    set band_code = $&band
    echo $band_code $zlow $zhigh >> pole.txt
  end
  let band = band + 1
end
.endc
.end
