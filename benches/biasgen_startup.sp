* biasgen_startup: bias settling from a 1 us supply ramp with vctrl preset
* ----------------------------------------------------------------------------
* biasgen_startup.sp  Start-up of the self-biased core from power-up
* ----------------------------------------------------------------------------

* supply ramp through the pad and wiring resistance
vsup     vsup     0        pwl(0 0 1u {vdd})
rsup     vsup     vdd      0.5

* preset held high and band 4, the sequencer's reset state, through 1 kohm
rpre     vdd      preset   1k
rbit0    0        band0    1k
rbit1    0        band1    1k
rbit2    vdd      band2    1k

* core and filter
xlpf     vdd 0 vctrl preset                                     lpf
xbias    vdd 0 vctrl vbn band0 band1 band2                      biasgen
xbuf     vdd 0 vctrl vbn vbp band0 band1 band2                  vbuf
xring    vdd 0 vbn vbp band0 band1 band2 outp outn              ring
xd2s     vdd 0 vbn outp outn clk                                d2s
cclk     clk 0 10f

* the same bias on a steady supply, with vctrl held at the preset by a
* source, for its dc value; the operating point sees the ramp at its start
vddref   vdd_ref  0        {vdd}
vref     vctrl_ref 0       0.6
xbref    vdd_ref 0 vctrl_ref vbn_ref 0 0 vdd_ref                biasgen

* the reference's start-up latch is bistable, so its operating point starts
* from the power-up state and its own sense must set it
.nodeset v(xbref.rel)=0 v(xbref.relb)={vdd}

.control
set noaskquit
tran 50p 1.6u 0 50p

* final value over the last 100 ns, last time outside +-2 % of it, counted
* from the supply's 90% point so that a fast corner never reads negative
meas tran vbn_final_v avg v(vbn) from=1.5u to=1.6u
meas tran vbn_early_v avg v(vbn) from=1.4u to=1.5u
meas tran startup_sense_v avg v(xbias.sn) from=1.5u to=1.6u
meas tran startup_latch_v avg v(xbias.rel) from=1.5u to=1.6u
meas tran release_s when v(xbias.rel)=0.9 rise=1
meas tran vctrl_preset_v avg v(vctrl) from=1.5u to=1.6u
meas tran vdd_final avg v(vdd) from=1.5u to=1.6u
let outside = abs(v(vbn) - vbn_final_v) gt (0.02 * vbn_final_v)
let last_outside = vecmax(time * outside)
let settle_ns = (last_outside - 0.9u) * 1e9
let drift_pct = 100 * (vbn_final_v - vbn_early_v) / vbn_final_v
echo settle_ns = $&settle_ns
let release_ns = release_s * 1e9
let latch_released = startup_latch_v gt (vdd_final / 2)
echo release_ns = $&release_ns
echo latch_released = $&latch_released
echo vbn_drift_pct = $&drift_pct

* clock edges over the last 100 ns, so a dead bias or a stopped ring fails
let high = (v(clk) gt (vdd_final / 2)) * (time gt 1.5u)
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let clk_edges = mean(abs(later - earlier)) * (points - 1) / 2
echo clk_edges = $&clk_edges

* final vbn against the dc value of the same bias at the preset vctrl
set vbn_final = $&vbn_final_v
alter vref dc = $&vctrl_preset_v
op
let vbn_dc_v = v(vbn_ref)
let reference_released = v(xbref.rel) gt (v(vdd_ref) / 2)
echo reference_released = $&reference_released
let vbn_error_pct = 100 * abs($vbn_final - vbn_dc_v) / vbn_dc_v
echo vbn_dc_v = $&vbn_dc_v
echo vbn_error_pct = $&vbn_error_pct
.endc
.end
