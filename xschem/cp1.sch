v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=up}
C {ipin.sym} -900 -540 0 0 {name=p4 lab=upb}
C {ipin.sym} -900 -520 0 0 {name=p5 lab=dn}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=dnb}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=vbn}
C {ipin.sym} -900 -460 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -900 -440 0 0 {name=p9 lab=out}
C {ipin.sym} -900 -420 0 0 {name=p10 lab=band0}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=band1}
C {ipin.sym} -900 -380 0 0 {name=p12 lab=band2}
T {Charge pump into C1, current x ID, x = 0.0032 in the loopgain bench at tt. up sinks current from VCTRL, dn sources it.} -900 -790 0 0 0.2 0.2 {}
T {A lower VCTRL speeds the ring, so up (fb late) must pull VCTRL down.} -900 -760 0 0 0.2 0.2 {}
T {The reference is a half-buffer replica at a quarter of a ring stage (tail with band fingers, pair device at VDD), so its tail sits near the} -900 -730 0 0 0.2 0.2 {}
T {replica's drain voltage in every band. Two cascoded mirrors divide the reference by 76.} -900 -700 0 0 0.2 0.2 {}
T {Both sources are steered between out and dump, never switched off. A symmetric load driving out all cycle would leave any} -900 -670 0 0 0.2 0.2 {}
T {load-to-tail mismatch flowing into C1 for the whole period. 1% of 40 ns is 0.4 ns of static phase offset, beyond the lock window.} -900 -640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -300 -600 0 0 {name=xinv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 -600 0 0 {name=l13 lab=band0}
C {lab_pin.sym} -260 -600 0 0 {name=l14 lab=band0b}
T {band bit complement} -360 -560 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -100 -600 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -600 0 0 {name=l15 lab=band1}
C {lab_pin.sym} -60 -600 0 0 {name=l16 lab=band1b}
C {sky130_stdcells/inv_1.sym} 100 -600 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -600 0 0 {name=l17 lab=band2}
C {lab_pin.sym} 140 -600 0 0 {name=l18 lab=band2b}
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=MUo L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l19 lab=out}
C {lab_pin.sym} -580 -370 0 0 {name=l20 lab=tn}
C {lab_pin.sym} -620 -400 0 0 {name=l21 lab=up}
C {lab_pin.sym} -580 -400 0 0 {name=l22 lab=vss}
T {up steers the sink onto out} -560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MUd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l23 lab=dump}
C {lab_pin.sym} -280 -370 0 0 {name=l24 lab=tn}
C {lab_pin.sym} -320 -400 0 0 {name=l25 lab=upb}
C {lab_pin.sym} -280 -400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MDo L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l27 lab=tp}
C {lab_pin.sym} 20 -370 0 0 {name=l28 lab=out}
C {lab_pin.sym} -20 -400 0 0 {name=l29 lab=dnb}
C {lab_pin.sym} 20 -400 0 0 {name=l30 lab=vdd}
T {dn steers the source onto out} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MDd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l31 lab=tp}
C {lab_pin.sym} 320 -370 0 0 {name=l32 lab=dump}
C {lab_pin.sym} 280 -400 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 320 -400 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -250 0 0 {name=MRp L=0.5 W=3.125 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -280 0 0 {name=l35 lab=pr}
C {lab_pin.sym} -580 -220 0 0 {name=l36 lab=rt}
C {lab_pin.sym} -620 -250 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -580 -250 0 0 {name=l38 lab=vss}
T {pair device copy at VDD, twice vbuf's density, which holds rt near vbuf's tail drain although pr sits above VCTRL} -560 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MRp0 L=0.5 W=0.9375 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l300 lab=pr}
C {lab_pin.sym} -280 -220 0 0 {name=l301 lab=rt}
C {lab_pin.sym} -320 -250 0 0 {name=l302 lab=band0}
C {lab_pin.sym} -280 -250 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MRp1 L=0.5 W=1.875 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l304 lab=pr}
C {lab_pin.sym} 20 -220 0 0 {name=l305 lab=rt}
C {lab_pin.sym} -20 -250 0 0 {name=l306 lab=band1}
C {lab_pin.sym} 20 -250 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MRp2 L=0.5 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l308 lab=pr}
C {lab_pin.sym} 320 -220 0 0 {name=l309 lab=rt}
C {lab_pin.sym} 280 -250 0 0 {name=l310 lab=band2}
C {lab_pin.sym} 320 -250 0 0 {name=l311 lab=vss}
T {pair finger, as vbuf's} -260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MRb L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l39 lab=rt}
C {lab_pin.sym} -580 -70 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -620 -100 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} -580 -100 0 0 {name=l42 lab=vss}
T {tail copy, one 6 um finger of the ring's tail. Narrower fingers carry up to 23% less than their width share at low current in the models.} -560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MR0 L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l43 lab=rt}
C {lab_pin.sym} -280 -70 0 0 {name=l44 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l45 lab=gn0}
C {lab_pin.sym} -280 -100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MR1 L=0.5 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l47 lab=rt}
C {lab_pin.sym} 20 -70 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l49 lab=gn1}
C {lab_pin.sym} 20 -100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MR2 L=0.5 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l51 lab=rt}
C {lab_pin.sym} 320 -70 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l53 lab=gn2}
C {lab_pin.sym} 320 -100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 50 0 0 {name=MPd L=1 W=608 nf=152 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 20 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -580 80 0 0 {name=l56 lab=pa}
C {lab_pin.sym} -620 50 0 0 {name=l57 lab=pr}
C {lab_pin.sym} -580 50 0 0 {name=l58 lab=vdd}
T {mirror diode, 76 units of two 4 um fingers} -560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 50 0 0 {name=MPs L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 20 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -280 80 0 0 {name=l60 lab=pc}
C {lab_pin.sym} -320 50 0 0 {name=l61 lab=pr}
C {lab_pin.sym} -280 50 0 0 {name=l62 lab=vdd}
T {dn source, one unit of the diode's 76, each copy of the diode's own 4 um fingers} -260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MPm L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 80 0 0 {name=l64 lab=pn}
C {lab_pin.sym} -20 50 0 0 {name=l65 lab=pr}
C {lab_pin.sym} 20 50 0 0 {name=l66 lab=vdd}
T {copies the reference to the sink mirror} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=MNd L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l67 lab=na}
C {lab_pin.sym} -580 230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} -620 200 0 0 {name=l69 lab=nr}
C {lab_pin.sym} -580 200 0 0 {name=l70 lab=vss}
T {sink mirror diode} -560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNs L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l71 lab=nc}
C {lab_pin.sym} -280 230 0 0 {name=l72 lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l73 lab=nr}
C {lab_pin.sym} -280 200 0 0 {name=l74 lab=vss}
T {up sink, same ratio, saturated down to 0.3 V} -260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MOt L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -580 430 0 0 {name=l174 lab=oc}
C {lab_pin.sym} -620 400 0 0 {name=l175 lab=pr}
C {lab_pin.sym} -580 400 0 0 {name=l176 lab=vdd}
T {keeper tail, eight units of the diode, so it scales with x ID. Its gm holds dump within 3 mV of VCTRL at the top of the lock window.} -560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MOa L=0.5 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l177 lab=oc}
C {lab_pin.sym} -280 430 0 0 {name=l178 lab=om}
C {lab_pin.sym} -320 400 0 0 {name=l179 lab=vctrl}
C {lab_pin.sym} -280 400 0 0 {name=l180 lab=vdd}
T {keeper input, VCTRL side, wide and short to keep its tail in saturation up to VDD - 0.9 V} -260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MOb L=0.5 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l181 lab=oc}
C {lab_pin.sym} 20 430 0 0 {name=l182 lab=dump}
C {lab_pin.sym} -20 400 0 0 {name=l183 lab=dump}
C {lab_pin.sym} 20 400 0 0 {name=l184 lab=vdd}
T {keeper input, follower side} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MOm L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l185 lab=om}
C {lab_pin.sym} 320 430 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l187 lab=om}
C {lab_pin.sym} 320 400 0 0 {name=l188 lab=vss}
T {keeper mirror diode, long for a high gain, wide enough for the tail at VCTRL = 0.45 V} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MOo L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l189 lab=dump}
C {lab_pin.sym} 620 430 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l191 lab=om}
C {lab_pin.sym} 620 400 0 0 {name=l192 lab=vss}
T {keeper mirror output} 640 380 0 0 0.2 0.2 {}
T {The dump keeper is a unity-gain amplifier from VCTRL, so the switch nodes see the same voltage on either side and share} -900 520 0 0 0.2 0.2 {}
T {no charge with C1. It only carries the up-dn mismatch, a few percent of x ID. Above VDD - 0.9 V its tail runs short of headroom.} -900 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MSn0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l91 lab=gn0}
C {lab_pin.sym} 820 -370 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 780 -400 0 0 {name=l93 lab=band0}
C {lab_pin.sym} 820 -400 0 0 {name=l94 lab=vss}
T {finger gate switch} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MSp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 1020 -370 0 0 {name=l96 lab=gn0}
C {lab_pin.sym} 980 -400 0 0 {name=l97 lab=band0b}
C {lab_pin.sym} 1020 -400 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MSo0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l99 lab=gn0}
C {lab_pin.sym} 1220 -370 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l101 lab=band0b}
C {lab_pin.sym} 1220 -400 0 0 {name=l102 lab=vss}
T {holds an idle finger off} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l103 lab=gn1}
C {lab_pin.sym} 820 -170 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 780 -200 0 0 {name=l105 lab=band1}
C {lab_pin.sym} 820 -200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MSp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 1020 -170 0 0 {name=l108 lab=gn1}
C {lab_pin.sym} 980 -200 0 0 {name=l109 lab=band1b}
C {lab_pin.sym} 1020 -200 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSo1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l111 lab=gn1}
C {lab_pin.sym} 1220 -170 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l113 lab=band1b}
C {lab_pin.sym} 1220 -200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSn2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l115 lab=gn2}
C {lab_pin.sym} 820 30 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l117 lab=band2}
C {lab_pin.sym} 820 0 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l119 lab=vbn}
C {lab_pin.sym} 1020 30 0 0 {name=l120 lab=gn2}
C {lab_pin.sym} 980 0 0 0 {name=l121 lab=band2b}
C {lab_pin.sym} 1020 0 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSo2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l123 lab=gn2}
C {lab_pin.sym} 1220 30 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l125 lab=band2b}
C {lab_pin.sym} 1220 0 0 0 {name=l126 lab=vss}
C {capa.sym} 1600 -600 0 0 {name=Cw_up m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -630 0 0 {name=l127 lab=up}
C {lab_pin.sym} 1600 -570 0 0 {name=l128 lab=vss}
T {40 um} 1615 -610 0 0 0.2 0.2 {}
C {capa.sym} 1750 -600 0 0 {name=Cw_upb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -630 0 0 {name=l129 lab=upb}
C {lab_pin.sym} 1750 -570 0 0 {name=l130 lab=vss}
T {40 um} 1765 -610 0 0 0.2 0.2 {}
C {capa.sym} 1900 -600 0 0 {name=Cw_dn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -630 0 0 {name=l131 lab=dn}
C {lab_pin.sym} 1900 -570 0 0 {name=l132 lab=vss}
T {40 um} 1915 -610 0 0 0.2 0.2 {}
C {capa.sym} 2050 -600 0 0 {name=Cw_dnb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2050 -630 0 0 {name=l133 lab=dnb}
C {lab_pin.sym} 2050 -570 0 0 {name=l134 lab=vss}
T {40 um} 2065 -610 0 0 0.2 0.2 {}
C {capa.sym} 2200 -600 0 0 {name=Cw_vbn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -630 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 2200 -570 0 0 {name=l136 lab=vss}
T {60 um} 2215 -610 0 0 0.2 0.2 {}
C {capa.sym} 2350 -600 0 0 {name=Cw_vctrl m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2350 -630 0 0 {name=l137 lab=vctrl}
C {lab_pin.sym} 2350 -570 0 0 {name=l138 lab=vss}
T {60 um} 2365 -610 0 0 0.2 0.2 {}
C {capa.sym} 1600 -450 0 0 {name=Cw_out m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=l139 lab=out}
C {lab_pin.sym} 1600 -420 0 0 {name=l140 lab=vss}
T {60 um} 1615 -460 0 0 0.2 0.2 {}
C {capa.sym} 1750 -450 0 0 {name=Cw_tn m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -480 0 0 {name=l141 lab=tn}
C {lab_pin.sym} 1750 -420 0 0 {name=l142 lab=vss}
T {10 um} 1765 -460 0 0 0.2 0.2 {}
C {capa.sym} 1900 -450 0 0 {name=Cw_tp m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -480 0 0 {name=l143 lab=tp}
C {lab_pin.sym} 1900 -420 0 0 {name=l144 lab=vss}
T {10 um} 1915 -460 0 0 0.2 0.2 {}
C {capa.sym} 2050 -450 0 0 {name=Cw_dump m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2050 -480 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 2050 -420 0 0 {name=l146 lab=vss}
T {20 um} 2065 -460 0 0 0.2 0.2 {}
C {capa.sym} 2200 -450 0 0 {name=Cw_pr m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -480 0 0 {name=l147 lab=pr}
C {lab_pin.sym} 2200 -420 0 0 {name=l148 lab=vss}
T {60 um} 2215 -460 0 0 0.2 0.2 {}
C {capa.sym} 2350 -450 0 0 {name=Cw_nr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2350 -480 0 0 {name=l149 lab=nr}
C {lab_pin.sym} 2350 -420 0 0 {name=l150 lab=vss}
T {20 um} 2365 -460 0 0 0.2 0.2 {}
C {capa.sym} 1600 -300 0 0 {name=Cw_rt m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=l151 lab=rt}
C {lab_pin.sym} 1600 -270 0 0 {name=l152 lab=vss}
T {15 um} 1615 -310 0 0 0.2 0.2 {}
C {capa.sym} 1750 -300 0 0 {name=Cw_oc m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -330 0 0 {name=l153 lab=oc}
C {lab_pin.sym} 1750 -270 0 0 {name=l154 lab=vss}
T {5 um} 1765 -310 0 0 0.2 0.2 {}
C {capa.sym} 2550 -450 0 0 {name=Cw_om m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2550 -480 0 0 {name=l193 lab=om}
C {lab_pin.sym} 2550 -420 0 0 {name=l194 lab=vss}
T {5 um} 2565 -460 0 0 0.2 0.2 {}
C {capa.sym} 1900 -300 0 0 {name=Cw_band0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -330 0 0 {name=l155 lab=band0}
C {lab_pin.sym} 1900 -270 0 0 {name=l156 lab=vss}
T {30 um} 1915 -310 0 0 0.2 0.2 {}
C {capa.sym} 2050 -300 0 0 {name=Cw_band1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2050 -330 0 0 {name=l157 lab=band1}
C {lab_pin.sym} 2050 -270 0 0 {name=l158 lab=vss}
T {30 um} 2065 -310 0 0 0.2 0.2 {}
C {capa.sym} 2200 -300 0 0 {name=Cw_band2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -330 0 0 {name=l159 lab=band2}
C {lab_pin.sym} 2200 -270 0 0 {name=l160 lab=vss}
T {30 um} 2215 -310 0 0 0.2 0.2 {}
C {capa.sym} 2350 -300 0 0 {name=Cw_band0b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2350 -330 0 0 {name=l161 lab=band0b}
C {lab_pin.sym} 2350 -270 0 0 {name=l162 lab=vss}
T {10 um} 2365 -310 0 0 0.2 0.2 {}
C {capa.sym} 1600 -150 0 0 {name=Cw_band1b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -180 0 0 {name=l163 lab=band1b}
C {lab_pin.sym} 1600 -120 0 0 {name=l164 lab=vss}
T {10 um} 1615 -160 0 0 0.2 0.2 {}
C {capa.sym} 1750 -150 0 0 {name=Cw_band2b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 -180 0 0 {name=l165 lab=band2b}
C {lab_pin.sym} 1750 -120 0 0 {name=l166 lab=vss}
T {10 um} 1765 -160 0 0 0.2 0.2 {}
C {capa.sym} 1900 -150 0 0 {name=Cw_gn0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -180 0 0 {name=l167 lab=gn0}
C {lab_pin.sym} 1900 -120 0 0 {name=l168 lab=vss}
T {10 um} 1915 -160 0 0 0.2 0.2 {}
C {capa.sym} 2050 -150 0 0 {name=Cw_gn1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2050 -180 0 0 {name=l169 lab=gn1}
C {lab_pin.sym} 2050 -120 0 0 {name=l170 lab=vss}
T {10 um} 2065 -160 0 0 0.2 0.2 {}
C {capa.sym} 2200 -150 0 0 {name=Cw_gn2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -180 0 0 {name=l171 lab=gn2}
C {lab_pin.sym} 2200 -120 0 0 {name=l172 lab=vss}
T {10 um} 2215 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 700 0 0 {name=MPdc L=0.5 W=608 nf=152 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 670 0 0 {name=l195 lab=pa}
C {lab_pin.sym} -580 730 0 0 {name=l196 lab=pr}
C {lab_pin.sym} -620 700 0 0 {name=l197 lab=vcp}
C {lab_pin.sym} -580 700 0 0 {name=l198 lab=vdd}
T {diode cascode, low-voltage form} -560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MPsc L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=l199 lab=pc}
C {lab_pin.sym} -280 730 0 0 {name=l200 lab=tp}
C {lab_pin.sym} -320 700 0 0 {name=l201 lab=vcp}
C {lab_pin.sym} -280 700 0 0 {name=l202 lab=vdd}
T {dn source cascode, holds MPs at the diode's VSD} -260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPmc L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l203 lab=pn}
C {lab_pin.sym} 20 730 0 0 {name=l204 lab=nr}
C {lab_pin.sym} -20 700 0 0 {name=l205 lab=vcp}
C {lab_pin.sym} 20 700 0 0 {name=l206 lab=vdd}
T {cascode of the copy to the sink mirror} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNdc L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l207 lab=nr}
C {lab_pin.sym} 320 730 0 0 {name=l208 lab=na}
C {lab_pin.sym} 280 700 0 0 {name=l209 lab=vcn}
C {lab_pin.sym} 320 700 0 0 {name=l210 lab=vss}
T {sink diode cascode} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNsc L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l211 lab=tn}
C {lab_pin.sym} 620 730 0 0 {name=l212 lab=nc}
C {lab_pin.sym} 580 700 0 0 {name=l213 lab=vcn}
C {lab_pin.sym} 620 700 0 0 {name=l214 lab=vss}
T {up sink cascode, holds MNs at the diode's VDS} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 900 0 0 {name=MBp L=1 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 870 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -580 930 0 0 {name=l216 lab=vcp}
C {lab_pin.sym} -620 900 0 0 {name=l217 lab=vcp}
C {lab_pin.sym} -580 900 0 0 {name=l218 lab=vdd}
T {cascode bias, 14 um for one VSD of margin at the current of MBps} -560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MBps L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 0 {name=l219 lab=vcp}
C {lab_pin.sym} -280 930 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -320 900 0 0 {name=l221 lab=vbn}
C {lab_pin.sym} -280 900 0 0 {name=l222 lab=vss}
T {current for MBp straight from vbn. Fed from nr, the bias had a second, dead state (pr at 0 V, vcp 1.33 V) at ff and VCTRL = 1.14 V.} -260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MBn L=1 W=2.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l223 lab=vcn}
C {lab_pin.sym} 20 930 0 0 {name=l224 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l225 lab=vcn}
C {lab_pin.sym} 20 900 0 0 {name=l226 lab=vss}
T {cascode bias, a third of a unit} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MBns L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 320 930 0 0 {name=l228 lab=vcn}
C {lab_pin.sym} 280 900 0 0 {name=l229 lab=pr}
C {lab_pin.sym} 320 900 0 0 {name=l230 lab=vdd}
T {one unit of current for MBn} 340 880 0 0 0.2 0.2 {}
T {Every mirror is cascoded, so the up and dn copies see their diode's drain voltage whatever VCTRL is.} -900 610 0 0 0.2 0.2 {}
C {capa.sym} 2550 -300 0 0 {name=Cw_pa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2550 -330 0 0 {name=l231 lab=pa}
C {lab_pin.sym} 2550 -270 0 0 {name=l232 lab=vss}
T {10 um} 2565 -310 0 0 0.2 0.2 {}
C {capa.sym} 2700 -300 0 0 {name=Cw_pc m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -330 0 0 {name=l233 lab=pc}
C {lab_pin.sym} 2700 -270 0 0 {name=l234 lab=vss}
T {10 um} 2715 -310 0 0 0.2 0.2 {}
C {capa.sym} 2850 -300 0 0 {name=Cw_pn m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 -330 0 0 {name=l235 lab=pn}
C {lab_pin.sym} 2850 -270 0 0 {name=l236 lab=vss}
T {10 um} 2865 -310 0 0 0.2 0.2 {}
C {capa.sym} 3000 -300 0 0 {name=Cw_na m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -330 0 0 {name=l237 lab=na}
C {lab_pin.sym} 3000 -270 0 0 {name=l238 lab=vss}
T {10 um} 3015 -310 0 0 0.2 0.2 {}
C {capa.sym} 2550 -150 0 0 {name=Cw_nc m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2550 -180 0 0 {name=l239 lab=nc}
C {lab_pin.sym} 2550 -120 0 0 {name=l240 lab=vss}
T {10 um} 2565 -160 0 0 0.2 0.2 {}
C {capa.sym} 2700 -150 0 0 {name=Cw_vcp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -180 0 0 {name=l241 lab=vcp}
C {lab_pin.sym} 2700 -120 0 0 {name=l242 lab=vss}
T {20 um} 2715 -160 0 0 0.2 0.2 {}
C {capa.sym} 2850 -150 0 0 {name=Cw_vcn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 -180 0 0 {name=l243 lab=vcn}
C {lab_pin.sym} 2850 -120 0 0 {name=l244 lab=vss}
T {20 um} 2865 -160 0 0 0.2 0.2 {}
