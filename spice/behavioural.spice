* =============================================================================
* behavioural.spice  Behavioural stand-ins of the loop's blocks
* =============================================================================
* These subcircuits share their ports with the transistor cells, except the
* oscillator model, which stands in for the ring, converter and divider
* together. They serve the first closing of the loop and the settling run with
* a fitted oscillator and divider, and are never part of the IP.

* ----------------------------------------------------------------- bridges
.model pfd_in      adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_out     dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.model logic_and   d_and(rise_delay=1p fall_delay=1p)
.model logic_or    d_or(rise_delay=1p fall_delay=1p)
.model logic_not   d_inverter(rise_delay=1p fall_delay=1p)
.model logic_high  d_pullup(load=1f)
.model logic_low   d_pulldown(load=1f)
.model logic_ff    d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)

* -------------------------------------------------------------------- pfd
* reset goes through a delay gate of treset so both pumps turn fully on
.subckt pfd_model vdd vss ref fb en up upb dn dnb treset=150p
.model reset_delay d_and(rise_delay={treset} fall_delay=20p)
abridge   [ref fb en] [dref dfb den] pfd_in
ahigh     dhigh logic_high
alow      dlow  logic_low
aup       dhigh dref dlow dreset dup dupb logic_ff
adn       dhigh dfb  dlow dreset ddn ddnb logic_ff
aboth     [dup ddn] dboth reset_delay
aoff      den doff logic_not
areset    [dboth doff] dreset logic_or
aout      [dup dupb ddn ddnb] [up upb dn dnb] pfd_out
.ends pfd_model

* ------------------------------------------------------------------ pumps
* UP takes charge out of the node, since a lower VCTRL speeds the ring up
.subckt cp1_model vdd vss up upb dn dnb vbn vctrl out band0 band1 band2 icp=6.1u
bpump out vss i={icp}*(v(up)-v(dn))/{vdd}
.ends cp1_model

.subckt cp2_model vdd vss up upb dn dnb vbn vctrl out band0 band1 band2 icp=520u
bpump out vss i={icp}*(v(up)-v(dn))/{vdd}
.ends cp2_model

* ----------------------------------------------------------- filter, bias
.subckt lpf_model vdd vss vctrl preset c1=22.8p
c1 vctrl vdd {c1}
.ends lpf_model

.subckt biasgen_model vdd vss vctrl vbn band0 band1 band2 vbn0=0.7
evbn vbn vss vss vss 0
rvbn vbn vss 1meg
.ends biasgen_model

* VBP follows VCTRL through the 1/gm output resistance
.subckt vbuf_model vdd vss vctrl vbn vbp band0 band1 band2 rout=209
evbp source vss vctrl vss 1
rout source vbp {rout}
.ends vbuf_model

* ------------------------------------------------------------- oscillator
* Quadrature oscillator of bounded state, so that its phase keeps the
* simulator's accuracy over thousands of cycles. The frequency is a straight
* line in VBP fitted at the operating point.
.subckt ring_model vdd vss vbn vbp band0 band1 band2 outp outn f0=700e6 v0=0.9 kvco=-1e9
bfreq  omega vss v={2*pi}*({f0}+{kvco}*(v(vbp)-{v0}))
bx     vss x i=-v(omega)*v(y)*1e-9+1e9*(1-v(x)*v(x)-v(y)*v(y))*v(x)*1e-9
by     vss y i= v(omega)*v(x)*1e-9+1e9*(1-v(x)*v(x)-v(y)*v(y))*v(y)*1e-9
cx     x vss 1e-9
cy     y vss 1e-9
* start-up kick, since the operating point puts the oscillator at rest
ikick  vss x pulse(0 10m 0 10p 10p 100p 1)
boutp  outp vss v=v(vdd)-(v(vdd)-v(vbp))*(1-tanh(6*v(y)))/2
boutn  outn vss v=v(vdd)-(v(vdd)-v(vbp))*(1+tanh(6*v(y)))/2
.ends ring_model

* --------------------------------------------------------------- divider
* clk is gated by rst, so counting starts at the first clk edge after release
.subckt divider_model vdd vss clk p0 p1 p2 p3 rst fb n=28
.model divide d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=20p fall_delay=20p)
abridge  [clk rst] [dclk drst] pfd_in
arstn    drst drstn logic_not
agate    [dclk drstn] dgated logic_and
adivide  dgated dfb divide
aout     [dfb] [fb] pfd_out
.ends divider_model

* ------------------------------------------------------------ output path
.subckt d2s_model vdd vss vbn inp inn out
bout out vss v={vdd}*(1+tanh(40*(v(inp)-v(inn))))/2
.ends d2s_model

.subckt outbuf_model vdd vss in out
eout out vss in vss 1
.ends outbuf_model

.subckt lockdet_model vdd vss ref fb up dn arm clear early late hold
rearly early vss 1k
rlate  late  vss 1k
rhold  hold  vss 1k
.ends lockdet_model

.subckt dutymon_model vdd vss clk en duty_lo duty_hi
rlo duty_lo vss 1k
rhi duty_hi vss 1k
.ends dutymon_model

* ------------------------------------------------- oscillator and divider
* The ring and the divider as one quadrature oscillator at f/n, so the run
* carries no VCO-rate edges and can take reference-rate steps. The ring's
* frequency comes in on ghz (1 V = 1 GHz), which the bench drives from
* tables measured at the corner, and falls to zero within about 20 mV once
* VBP passes the ring's measured stop point. fb is high for the first
* 0.5 rad of each turn. While rst is high the state is held at 0.6 rad
* with fb low, so the first edge comes 0.9 of a turn after release.
* fb comes out through a matched line of the converter's and divider's
* delay, so that the ring's last moments before an edge do not move it.
* The ring's gate load stays on VBN and VBP.
.subckt oscillator_model vdd vss vbn vbp rst fb ghz vstop=0.9 n=28 cvbn=100f cvbp=100f delay=0.8n
.param held=0.6 width=0.5
cvbn   vbn vss {cvbn}
cvbp   vbp vss {cvbp}
bfreq  omega vss v={2e9*pi/n}*max(0, v(ghz))*(1-tanh(max(0, v(vbp)-{vstop})*100))
brst   hold vss v=v(rst)/{vdd}
bx     vss x i=(-v(omega)*v(y)+1e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))*1e-9*(1-v(hold))
+      +v(hold)*({cos(held)}-v(x))
by     vss y i=( v(omega)*v(x)+1e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))*1e-9*(1-v(hold))
+      +v(hold)*({sin(held)}-v(y))
cx     x vss 1e-9
cy     y vss 1e-9
bfb    fbr vss v={vdd}*(1+tanh(100*v(y)))*(1+tanh(100*(v(x)-{cos(width)})))/4
rsend  fbr fbt 1k
tdelay fbt vss fbd vss z0=1k td={delay}
rend   fbd vss 1k
bout   fb vss v=2*v(fbd)
.ends oscillator_model
