* duty.sp  Output duty cycle and power of d2s and outbuf
* ============================================================================
* Two copies of the output path run side by side, one at each end of the
* output range. The ring is stood in for by a trapezoid clock from VCTRL to
* vdd through the ring's output resistance.
* ============================================================================

.param vlow   = 0.8
.param rring  = 2k
.param fslow  = 400e6
.param ffast  = 700e6
.param vhalf  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vslow   vddl   0  {vdd}
Vfast   vddh   0  {vdd}

* ----------------------------------------------------------------------------
* Ring-like differential clocks
* ----------------------------------------------------------------------------
.param pl = {1/fslow}
.param ph = {1/ffast}
.param el = {0.25/fslow}
.param eh = {0.25/ffast}
Vlp  slp  0  PULSE({vlow} {vdd} 0 {el} {el} {pl/2-el} {pl})
Vln  sln  0  PULSE({vdd} {vlow} 0 {el} {el} {pl/2-el} {pl})
Vhp  shp  0  PULSE({vlow} {vdd} 0 {eh} {eh} {ph/2-eh} {ph})
Vhn  shn  0  PULSE({vdd} {vlow} 0 {eh} {eh} {ph/2-eh} {ph})
Rlp  slp  lp  {rring}
Rln  sln  ln  {rring}
Rhp  shp  hp  {rring}
Rhn  shn  hn  {rring}
Clp  lp   0   10f
Cln  ln   0   10f
Chp  hp   0   10f
Chn  hn   0   10f

* ----------------------------------------------------------------------------
* Output paths with divider input and converter pin loads
* ----------------------------------------------------------------------------
Xd2sl  vddl 0 lp ln dl  d2s
Xbufl  vddl 0 dl ol     outbuf
Cdivl  dl   0 10f
Cpinl  ol   0 205f

Xd2sh  vddh 0 hp hn dh  d2s
Xbufh  vddh 0 dh oh     outbuf
Cdivh  dh   0 10f
Cpinh  oh   0 205f

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.options method=trap
.tran {ph/50} {12*pl} 0 {ph/50}

.control
run

let vh = v(vdd)[0]/2
let ph = 1/700e6
let t1 = 12*ph
let t2 = 20*ph
meas tran hl  trig v(ol) val=$&vh rise=8  targ v(ol) val=$&vh fall=8
meas tran tl  trig v(ol) val=$&vh rise=8  targ v(ol) val=$&vh rise=10
meas tran hh  trig v(oh) val=$&vh rise=14 targ v(oh) val=$&vh fall=14
meas tran th  trig v(oh) val=$&vh rise=14 targ v(oh) val=$&vh rise=16
meas tran ih  avg i(vfast) from=$&t1 to=$&t2

let duty_slow = 200*hl/tl
let duty_fast = 200*hh/th
let power     = -ih*v(vdd)[0]*1e3
echo "duty_pct = $&duty_slow"
echo "duty_pct = $&duty_fast"
echo "power_mw = $&power"
.endc
.end
