* spur_impedance: impedance of VCTRL and VBP at the reference frequency
* ----------------------------------------------------------------------------
* spur_impedance.sp  Small-signal impedance of the control nodes at lock
* ----------------------------------------------------------------------------
* spur_impedance_setup.spice includes the models and cells and sets the
* .param values band, vc, rbias and fref. A unit AC current goes into VCTRL,
* then into VBP, and the deck prints each node's voltage as zvctrl and zvbp.

.include spur_impedance_setup.spice

.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

vdd      vdd      0         {vdd}

* VCTRL held at the lock point through rbias onto C1, with the bias that follows it
vctl     vcs      0         {vc}
rctl     vcs      vctrl     {rbias}
vbd0     bd0      0         {bit0*vdd}
vbd1     bd1      0         {bit1*vdd}
vbd2     bd2      0         {bit2*vdd}
xlpf     vdd 0 vctrl 0                                          lpf
xbg      vdd 0 vctrl vbn bd0 bd1 bd2                            biasgen
xvb      vdd 0 vctrl vbn vbp bd0 bd1 bd2                        vbuf

* ring and idle pumps
xring    vdd 0 vbn vbp bd0 bd1 bd2 outp outn                    ring
vup      up       0         0
vupb     upb      0         {vdd}
vdn      dn       0         0
vdnb     dnb      0         {vdd}
xcp1     vdd 0 up upb dn dnb vbn vctrl vctrl bd0 bd1 bd2        cp1
xcp2     vdd 0 up upb dn dnb vbn vctrl vbp bd0 bd1 bd2          cp2

* test currents
i1       0        vctrl     dc 0 ac 0
i2       0        vbp       dc 0 ac 0

* The ring at rest sits on its balance point, so one stage is held at the ends of its
* swing, as the model fit does for the VBP pole.
vholdp   xring.o1p 0        {vdd}
vholdn   xring.o1n 0        {vc}

.csparam fref={fref}

.control
option numdgt=7
alter i1 ac = 1
ac lin 1 $&fref $&fref
let zvctrl = abs(v(vctrl))
echo "zvctrl = $&zvctrl"
alter i1 ac = 0
alter i2 ac = 1
ac lin 1 $&fref $&fref
let zvbp = abs(v(vbp))
echo "zvbp = $&zvbp"
.endc
.end
