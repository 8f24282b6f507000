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
T {Charge pump into VBP, current y ID with y set by yr (0.35). up sinks current from out, dn sources it.} -900 -700 0 0 0.2 0.2 {}
T {A lower VCTRL or VBP speeds the ring, so up (fb late) must pull out down. Idle, the out load and the dn tail cancel.} -900 -670 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=MUo L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l19 lab=out}
C {lab_pin.sym} -580 -370 0 0 {name=l20 lab=tu}
C {lab_pin.sym} -620 -400 0 0 {name=l21 lab=su}
C {lab_pin.sym} -580 -400 0 0 {name=l22 lab=vss}
T {up steers the tail out of out} -560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MUd L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l23 lab=dump}
C {lab_pin.sym} -280 -370 0 0 {name=l24 lab=tu}
C {lab_pin.sym} -320 -400 0 0 {name=l25 lab=sub}
C {lab_pin.sym} -280 -400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MDo L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l27 lab=out}
C {lab_pin.sym} 20 -370 0 0 {name=l28 lab=td}
C {lab_pin.sym} -20 -400 0 0 {name=l29 lab=sdb}
C {lab_pin.sym} 20 -400 0 0 {name=l30 lab=vss}
T {dn steers the tail away from out, so the load lifts it} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MDd L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l31 lab=dump}
C {lab_pin.sym} 320 -370 0 0 {name=l32 lab=td}
C {lab_pin.sym} 280 -400 0 0 {name=l33 lab=sd}
C {lab_pin.sym} 320 -400 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MTub L=0.5 W="'24*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l35 lab=tu}
C {lab_pin.sym} -580 -170 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -620 -200 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} -580 -200 0 0 {name=l38 lab=vss}
T {tail, ring unit times y, same L} -560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=MTdb L=0.5 W="'24*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -80 0 0 {name=l39 lab=td}
C {lab_pin.sym} -580 -20 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -620 -50 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} -580 -50 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MLob L=0.15 W="'6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -580 130 0 0 {name=l44 lab=out}
C {lab_pin.sym} -620 100 0 0 {name=l45 lab=out}
C {lab_pin.sym} -580 100 0 0 {name=l46 lab=vdd}
T {out load, diode half} -560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 250 0 0 {name=MLcb L=0.15 W="'6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 220 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -580 280 0 0 {name=l48 lab=out}
C {lab_pin.sym} -620 250 0 0 {name=l49 lab=vctrl}
C {lab_pin.sym} -580 250 0 0 {name=l50 lab=vdd}
T {out load, VCTRL half} -560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MKob L=0.15 W="'6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -580 430 0 0 {name=l52 lab=dump}
C {lab_pin.sym} -620 400 0 0 {name=l53 lab=dump}
C {lab_pin.sym} -580 400 0 0 {name=l54 lab=vdd}
T {dump load, diode half} -560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 550 0 0 {name=MKcb L=0.15 W="'6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 520 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -580 580 0 0 {name=l56 lab=dump}
C {lab_pin.sym} -620 550 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} -580 550 0 0 {name=l58 lab=vdd}
T {dump load, VCTRL half} -560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MTu0 L=0.5 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l59 lab=tu}
C {lab_pin.sym} -280 -170 0 0 {name=l60 lab=vss}
C {lab_pin.sym} -320 -200 0 0 {name=l61 lab=gn0}
C {lab_pin.sym} -280 -200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=MTd0 L=0.5 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 0 {name=l63 lab=td}
C {lab_pin.sym} -280 -20 0 0 {name=l64 lab=vss}
C {lab_pin.sym} -320 -50 0 0 {name=l65 lab=gn0}
C {lab_pin.sym} -280 -50 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=MLo0 L=0.15 W="'1.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -280 130 0 0 {name=l68 lab=out}
C {lab_pin.sym} -320 100 0 0 {name=l69 lab=go0}
C {lab_pin.sym} -280 100 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 250 0 0 {name=MLc0 L=0.15 W="'1.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 220 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -280 280 0 0 {name=l72 lab=out}
C {lab_pin.sym} -320 250 0 0 {name=l73 lab=gp0}
C {lab_pin.sym} -280 250 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MKo0 L=0.15 W="'1.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -280 430 0 0 {name=l76 lab=dump}
C {lab_pin.sym} -320 400 0 0 {name=l77 lab=gd0}
C {lab_pin.sym} -280 400 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 550 0 0 {name=MKc0 L=0.15 W="'1.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 520 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} -280 580 0 0 {name=l80 lab=dump}
C {lab_pin.sym} -320 550 0 0 {name=l81 lab=gp0}
C {lab_pin.sym} -280 550 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MTu1 L=0.5 W="'14.4*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l83 lab=tu}
C {lab_pin.sym} 20 -170 0 0 {name=l84 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l85 lab=gn1}
C {lab_pin.sym} 20 -200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MTd1 L=0.5 W="'14.4*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l87 lab=td}
C {lab_pin.sym} 20 -20 0 0 {name=l88 lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l89 lab=gn1}
C {lab_pin.sym} 20 -50 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MLo1 L=0.15 W="'3.6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l92 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l93 lab=go1}
C {lab_pin.sym} 20 100 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MLc1 L=0.15 W="'3.6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l96 lab=out}
C {lab_pin.sym} -20 250 0 0 {name=l97 lab=gp1}
C {lab_pin.sym} 20 250 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MKo1 L=0.15 W="'3.6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l100 lab=dump}
C {lab_pin.sym} -20 400 0 0 {name=l101 lab=gd1}
C {lab_pin.sym} 20 400 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MKc1 L=0.15 W="'3.6*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 580 0 0 {name=l104 lab=dump}
C {lab_pin.sym} -20 550 0 0 {name=l105 lab=gp1}
C {lab_pin.sym} 20 550 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MTu2 L=0.5 W="'28.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l107 lab=tu}
C {lab_pin.sym} 320 -170 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l109 lab=gn2}
C {lab_pin.sym} 320 -200 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MTd2 L=0.5 W="'28.8*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=l111 lab=td}
C {lab_pin.sym} 320 -20 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 280 -50 0 0 {name=l113 lab=gn2}
C {lab_pin.sym} 320 -50 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MLo2 L=0.15 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l116 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l117 lab=go2}
C {lab_pin.sym} 320 100 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MLc2 L=0.15 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 320 280 0 0 {name=l120 lab=out}
C {lab_pin.sym} 280 250 0 0 {name=l121 lab=gp2}
C {lab_pin.sym} 320 250 0 0 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MKo2 L=0.15 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l124 lab=dump}
C {lab_pin.sym} 280 400 0 0 {name=l125 lab=gd2}
C {lab_pin.sym} 320 400 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MKc2 L=0.15 W="'7.2*yr'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 320 580 0 0 {name=l128 lab=dump}
C {lab_pin.sym} 280 550 0 0 {name=l129 lab=gp2}
C {lab_pin.sym} 320 550 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MSn0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l131 lab=gn0}
C {lab_pin.sym} 820 -370 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 780 -400 0 0 {name=l133 lab=band0}
C {lab_pin.sym} 820 -400 0 0 {name=l134 lab=vss}
T {finger gate switch} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MSp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l135 lab=vbn}
C {lab_pin.sym} 1020 -370 0 0 {name=l136 lab=gn0}
C {lab_pin.sym} 980 -400 0 0 {name=l137 lab=band0b}
C {lab_pin.sym} 1020 -400 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MSo0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l139 lab=gn0}
C {lab_pin.sym} 1220 -370 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1180 -400 0 0 {name=l141 lab=band0b}
C {lab_pin.sym} 1220 -400 0 0 {name=l142 lab=vss}
T {holds an idle finger off} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTcn0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l143 lab=gp0}
C {lab_pin.sym} 820 230 0 0 {name=l144 lab=vctrl}
C {lab_pin.sym} 780 200 0 0 {name=l145 lab=band0}
C {lab_pin.sym} 820 200 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MTcp0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l147 lab=vctrl}
C {lab_pin.sym} 1020 230 0 0 {name=l148 lab=gp0}
C {lab_pin.sym} 980 200 0 0 {name=l149 lab=band0b}
C {lab_pin.sym} 1020 200 0 0 {name=l150 lab=vdd}
T {L=0.5, because at L=0.15 an off switch leaked 3.9 nA from vdd into C1 (ss, 125 C)} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MTco0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l152 lab=gp0}
C {lab_pin.sym} 1180 200 0 0 {name=l153 lab=band0}
C {lab_pin.sym} 1220 200 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MTon0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l155 lab=go0}
C {lab_pin.sym} 1520 -370 0 0 {name=l156 lab=out}
C {lab_pin.sym} 1480 -400 0 0 {name=l157 lab=band0}
C {lab_pin.sym} 1520 -400 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MTop0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l159 lab=out}
C {lab_pin.sym} 1720 -370 0 0 {name=l160 lab=go0}
C {lab_pin.sym} 1680 -400 0 0 {name=l161 lab=band0b}
C {lab_pin.sym} 1720 -400 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MToo0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1920 -370 0 0 {name=l164 lab=go0}
C {lab_pin.sym} 1880 -400 0 0 {name=l165 lab=band0}
C {lab_pin.sym} 1920 -400 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MTdn0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l167 lab=gd0}
C {lab_pin.sym} 1520 230 0 0 {name=l168 lab=dump}
C {lab_pin.sym} 1480 200 0 0 {name=l169 lab=band0}
C {lab_pin.sym} 1520 200 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MTdp0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l171 lab=dump}
C {lab_pin.sym} 1720 230 0 0 {name=l172 lab=gd0}
C {lab_pin.sym} 1680 200 0 0 {name=l173 lab=band0b}
C {lab_pin.sym} 1720 200 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MTdo0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1920 230 0 0 {name=l176 lab=gd0}
C {lab_pin.sym} 1880 200 0 0 {name=l177 lab=band0}
C {lab_pin.sym} 1920 200 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MSn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l179 lab=gn1}
C {lab_pin.sym} 820 -170 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} 780 -200 0 0 {name=l181 lab=band1}
C {lab_pin.sym} 820 -200 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MSp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l183 lab=vbn}
C {lab_pin.sym} 1020 -170 0 0 {name=l184 lab=gn1}
C {lab_pin.sym} 980 -200 0 0 {name=l185 lab=band1b}
C {lab_pin.sym} 1020 -200 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSo1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l187 lab=gn1}
C {lab_pin.sym} 1220 -170 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l189 lab=band1b}
C {lab_pin.sym} 1220 -200 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MTcn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l191 lab=gp1}
C {lab_pin.sym} 820 430 0 0 {name=l192 lab=vctrl}
C {lab_pin.sym} 780 400 0 0 {name=l193 lab=band1}
C {lab_pin.sym} 820 400 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MTcp1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l195 lab=vctrl}
C {lab_pin.sym} 1020 430 0 0 {name=l196 lab=gp1}
C {lab_pin.sym} 980 400 0 0 {name=l197 lab=band1b}
C {lab_pin.sym} 1020 400 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MTco1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l200 lab=gp1}
C {lab_pin.sym} 1180 400 0 0 {name=l201 lab=band1}
C {lab_pin.sym} 1220 400 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MTon1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l203 lab=go1}
C {lab_pin.sym} 1520 -170 0 0 {name=l204 lab=out}
C {lab_pin.sym} 1480 -200 0 0 {name=l205 lab=band1}
C {lab_pin.sym} 1520 -200 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MTop1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l207 lab=out}
C {lab_pin.sym} 1720 -170 0 0 {name=l208 lab=go1}
C {lab_pin.sym} 1680 -200 0 0 {name=l209 lab=band1b}
C {lab_pin.sym} 1720 -200 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MToo1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1920 -170 0 0 {name=l212 lab=go1}
C {lab_pin.sym} 1880 -200 0 0 {name=l213 lab=band1}
C {lab_pin.sym} 1920 -200 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MTdn1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l215 lab=gd1}
C {lab_pin.sym} 1520 430 0 0 {name=l216 lab=dump}
C {lab_pin.sym} 1480 400 0 0 {name=l217 lab=band1}
C {lab_pin.sym} 1520 400 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MTdp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l219 lab=dump}
C {lab_pin.sym} 1720 430 0 0 {name=l220 lab=gd1}
C {lab_pin.sym} 1680 400 0 0 {name=l221 lab=band1b}
C {lab_pin.sym} 1720 400 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MTdo1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1920 430 0 0 {name=l224 lab=gd1}
C {lab_pin.sym} 1880 400 0 0 {name=l225 lab=band1}
C {lab_pin.sym} 1920 400 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSn2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l227 lab=gn2}
C {lab_pin.sym} 820 30 0 0 {name=l228 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l229 lab=band2}
C {lab_pin.sym} 820 0 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l231 lab=vbn}
C {lab_pin.sym} 1020 30 0 0 {name=l232 lab=gn2}
C {lab_pin.sym} 980 0 0 0 {name=l233 lab=band2b}
C {lab_pin.sym} 1020 0 0 0 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSo2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l235 lab=gn2}
C {lab_pin.sym} 1220 30 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l237 lab=band2b}
C {lab_pin.sym} 1220 0 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MTcn2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l239 lab=gp2}
C {lab_pin.sym} 820 630 0 0 {name=l240 lab=vctrl}
C {lab_pin.sym} 780 600 0 0 {name=l241 lab=band2}
C {lab_pin.sym} 820 600 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MTcp2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 1020 630 0 0 {name=l244 lab=gp2}
C {lab_pin.sym} 980 600 0 0 {name=l245 lab=band2b}
C {lab_pin.sym} 1020 600 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MTco2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l248 lab=gp2}
C {lab_pin.sym} 1180 600 0 0 {name=l249 lab=band2}
C {lab_pin.sym} 1220 600 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MTon2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l251 lab=go2}
C {lab_pin.sym} 1520 30 0 0 {name=l252 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l253 lab=band2}
C {lab_pin.sym} 1520 0 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MTop2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l255 lab=out}
C {lab_pin.sym} 1720 30 0 0 {name=l256 lab=go2}
C {lab_pin.sym} 1680 0 0 0 {name=l257 lab=band2b}
C {lab_pin.sym} 1720 0 0 0 {name=l258 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MToo2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1920 30 0 0 {name=l260 lab=go2}
C {lab_pin.sym} 1880 0 0 0 {name=l261 lab=band2}
C {lab_pin.sym} 1920 0 0 0 {name=l262 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MTdn2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l263 lab=gd2}
C {lab_pin.sym} 1520 630 0 0 {name=l264 lab=dump}
C {lab_pin.sym} 1480 600 0 0 {name=l265 lab=band2}
C {lab_pin.sym} 1520 600 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MTdp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l267 lab=dump}
C {lab_pin.sym} 1720 630 0 0 {name=l268 lab=gd2}
C {lab_pin.sym} 1680 600 0 0 {name=l269 lab=band2b}
C {lab_pin.sym} 1720 600 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MTdo2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1920 630 0 0 {name=l272 lab=gd2}
C {lab_pin.sym} 1880 600 0 0 {name=l273 lab=band2}
C {lab_pin.sym} 1920 600 0 0 {name=l274 lab=vdd}
C {capa.sym} 2300 -600 0 0 {name=Cw_up m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -630 0 0 {name=l275 lab=up}
C {lab_pin.sym} 2300 -570 0 0 {name=l276 lab=vss}
T {40 um} 2315 -610 0 0 0.2 0.2 {}
C {capa.sym} 2450 -600 0 0 {name=Cw_upb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 -630 0 0 {name=l277 lab=upb}
C {lab_pin.sym} 2450 -570 0 0 {name=l278 lab=vss}
T {40 um} 2465 -610 0 0 0.2 0.2 {}
C {capa.sym} 2600 -600 0 0 {name=Cw_dn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -630 0 0 {name=l279 lab=dn}
C {lab_pin.sym} 2600 -570 0 0 {name=l280 lab=vss}
T {40 um} 2615 -610 0 0 0.2 0.2 {}
C {capa.sym} 2750 -600 0 0 {name=Cw_dnb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -630 0 0 {name=l281 lab=dnb}
C {lab_pin.sym} 2750 -570 0 0 {name=l282 lab=vss}
T {40 um} 2765 -610 0 0 0.2 0.2 {}
C {capa.sym} 2900 -600 0 0 {name=Cw_vbn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 -630 0 0 {name=l283 lab=vbn}
C {lab_pin.sym} 2900 -570 0 0 {name=l284 lab=vss}
T {60 um} 2915 -610 0 0 0.2 0.2 {}
C {capa.sym} 3050 -600 0 0 {name=Cw_vctrl m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -630 0 0 {name=l285 lab=vctrl}
C {lab_pin.sym} 3050 -570 0 0 {name=l286 lab=vss}
T {60 um} 3065 -610 0 0 0.2 0.2 {}
C {capa.sym} 2300 -450 0 0 {name=Cw_out m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -480 0 0 {name=l287 lab=out}
C {lab_pin.sym} 2300 -420 0 0 {name=l288 lab=vss}
T {60 um} 2315 -460 0 0 0.2 0.2 {}
C {capa.sym} 2450 -450 0 0 {name=Cw_tu m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 -480 0 0 {name=l289 lab=tu}
C {lab_pin.sym} 2450 -420 0 0 {name=l290 lab=vss}
T {15 um} 2465 -460 0 0 0.2 0.2 {}
C {capa.sym} 2600 -450 0 0 {name=Cw_td m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -480 0 0 {name=l291 lab=td}
C {lab_pin.sym} 2600 -420 0 0 {name=l292 lab=vss}
T {15 um} 2615 -460 0 0 0.2 0.2 {}
C {capa.sym} 2750 -450 0 0 {name=Cw_dump m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -480 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 2750 -420 0 0 {name=l294 lab=vss}
T {30 um} 2765 -460 0 0 0.2 0.2 {}
C {capa.sym} 2900 -450 0 0 {name=Cw_band0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 -480 0 0 {name=l295 lab=band0}
C {lab_pin.sym} 2900 -420 0 0 {name=l296 lab=vss}
T {30 um} 2915 -460 0 0 0.2 0.2 {}
C {capa.sym} 3050 -450 0 0 {name=Cw_band1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -480 0 0 {name=l297 lab=band1}
C {lab_pin.sym} 3050 -420 0 0 {name=l298 lab=vss}
T {30 um} 3065 -460 0 0 0.2 0.2 {}
C {capa.sym} 2300 -300 0 0 {name=Cw_band2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -330 0 0 {name=l299 lab=band2}
C {lab_pin.sym} 2300 -270 0 0 {name=l300 lab=vss}
T {30 um} 2315 -310 0 0 0.2 0.2 {}
C {capa.sym} 2450 -300 0 0 {name=Cw_band0b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 -330 0 0 {name=l301 lab=band0b}
C {lab_pin.sym} 2450 -270 0 0 {name=l302 lab=vss}
T {10 um} 2465 -310 0 0 0.2 0.2 {}
C {capa.sym} 2600 -300 0 0 {name=Cw_band1b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -330 0 0 {name=l303 lab=band1b}
C {lab_pin.sym} 2600 -270 0 0 {name=l304 lab=vss}
T {10 um} 2615 -310 0 0 0.2 0.2 {}
C {capa.sym} 2750 -300 0 0 {name=Cw_band2b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -330 0 0 {name=l305 lab=band2b}
C {lab_pin.sym} 2750 -270 0 0 {name=l306 lab=vss}
T {10 um} 2765 -310 0 0 0.2 0.2 {}
C {capa.sym} 2900 -300 0 0 {name=Cw_gn0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 -330 0 0 {name=l307 lab=gn0}
C {lab_pin.sym} 2900 -270 0 0 {name=l308 lab=vss}
T {10 um} 2915 -310 0 0 0.2 0.2 {}
C {capa.sym} 3050 -300 0 0 {name=Cw_gn1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -330 0 0 {name=l309 lab=gn1}
C {lab_pin.sym} 3050 -270 0 0 {name=l310 lab=vss}
T {10 um} 3065 -310 0 0 0.2 0.2 {}
C {capa.sym} 2300 -150 0 0 {name=Cw_gn2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -180 0 0 {name=l311 lab=gn2}
C {lab_pin.sym} 2300 -120 0 0 {name=l312 lab=vss}
T {10 um} 2315 -160 0 0 0.2 0.2 {}
C {capa.sym} 2450 -150 0 0 {name=Cw_gp0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 -180 0 0 {name=l313 lab=gp0}
C {lab_pin.sym} 2450 -120 0 0 {name=l314 lab=vss}
T {10 um} 2465 -160 0 0 0.2 0.2 {}
C {capa.sym} 2600 -150 0 0 {name=Cw_gp1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -180 0 0 {name=l315 lab=gp1}
C {lab_pin.sym} 2600 -120 0 0 {name=l316 lab=vss}
T {10 um} 2615 -160 0 0 0.2 0.2 {}
C {capa.sym} 2750 -150 0 0 {name=Cw_gp2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -180 0 0 {name=l317 lab=gp2}
C {lab_pin.sym} 2750 -120 0 0 {name=l318 lab=vss}
T {10 um} 2765 -160 0 0 0.2 0.2 {}
C {capa.sym} 2900 -150 0 0 {name=Cw_go0 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 -180 0 0 {name=l319 lab=go0}
C {lab_pin.sym} 2900 -120 0 0 {name=l320 lab=vss}
T {8 um} 2915 -160 0 0 0.2 0.2 {}
C {capa.sym} 3050 -150 0 0 {name=Cw_go1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 -180 0 0 {name=l321 lab=go1}
C {lab_pin.sym} 3050 -120 0 0 {name=l322 lab=vss}
T {8 um} 3065 -160 0 0 0.2 0.2 {}
C {capa.sym} 2300 0 0 0 {name=Cw_go2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -30 0 0 {name=l323 lab=go2}
C {lab_pin.sym} 2300 30 0 0 {name=l324 lab=vss}
T {8 um} 2315 -10 0 0 0.2 0.2 {}
C {capa.sym} 2450 0 0 0 {name=Cw_gd0 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 -30 0 0 {name=l325 lab=gd0}
C {lab_pin.sym} 2450 30 0 0 {name=l326 lab=vss}
T {8 um} 2465 -10 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=Cw_gd1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -30 0 0 {name=l327 lab=gd1}
C {lab_pin.sym} 2600 30 0 0 {name=l328 lab=vss}
T {8 um} 2615 -10 0 0 0.2 0.2 {}
C {capa.sym} 2750 0 0 0 {name=Cw_gd2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 -30 0 0 {name=l329 lab=gd2}
C {lab_pin.sym} 2750 30 0 0 {name=l330 lab=vss}
T {8 um} 2765 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 800 0 0 {name=MPsu L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 770 0 0 {name=l400 lab=vdd}
C {lab_pin.sym} -880 830 0 0 {name=l401 lab=su}
C {lab_pin.sym} -920 800 0 0 {name=l402 lab=upb}
C {lab_pin.sym} -880 800 0 0 {name=l403 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 950 0 0 {name=MNsu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 920 0 0 {name=l404 lab=su}
C {lab_pin.sym} -880 980 0 0 {name=l405 lab=vss}
C {lab_pin.sym} -920 950 0 0 {name=l406 lab=upb}
C {lab_pin.sym} -880 950 0 0 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=MPsub L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 770 0 0 {name=l408 lab=vdd}
C {lab_pin.sym} -580 830 0 0 {name=l409 lab=sub}
C {lab_pin.sym} -620 800 0 0 {name=l410 lab=up}
C {lab_pin.sym} -580 800 0 0 {name=l411 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=MNsub L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 920 0 0 {name=l412 lab=sub}
C {lab_pin.sym} -580 980 0 0 {name=l413 lab=vss}
C {lab_pin.sym} -620 950 0 0 {name=l414 lab=up}
C {lab_pin.sym} -580 950 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MPsdb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l416 lab=vdd}
C {lab_pin.sym} -280 830 0 0 {name=l417 lab=sdb}
C {lab_pin.sym} -320 800 0 0 {name=l418 lab=dn}
C {lab_pin.sym} -280 800 0 0 {name=l419 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 950 0 0 {name=MNsdb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 920 0 0 {name=l420 lab=sdb}
C {lab_pin.sym} -280 980 0 0 {name=l421 lab=vss}
C {lab_pin.sym} -320 950 0 0 {name=l422 lab=dn}
C {lab_pin.sym} -280 950 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPsd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l424 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l425 lab=sd}
C {lab_pin.sym} -20 800 0 0 {name=l426 lab=dnb}
C {lab_pin.sym} 20 800 0 0 {name=l427 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MNsd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l428 lab=sd}
C {lab_pin.sym} 20 980 0 0 {name=l429 lab=vss}
C {lab_pin.sym} -20 950 0 0 {name=l430 lab=dnb}
C {lab_pin.sym} 20 950 0 0 {name=l431 lab=vss}
T {Switch drivers, one per switch gate, all alike but MPsu. The strong pull-up and weak pull-down make each} -900 700 0 0 0.2 0.2 {}
T {pair make before break, so the tail never starves at the crossing and both arms hand over the same charge.} -900 730 0 0 0.2 0.2 {}
C {capa.sym} 2300 150 0 0 {name=Cw_su m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 120 0 0 {name=l432 lab=su}
C {lab_pin.sym} 2300 180 0 0 {name=l433 lab=vss}
T {5 um} 2315 140 0 0 0.2 0.2 {}
C {capa.sym} 2450 150 0 0 {name=Cw_sub m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 120 0 0 {name=l434 lab=sub}
C {lab_pin.sym} 2450 180 0 0 {name=l435 lab=vss}
T {5 um} 2465 140 0 0 0.2 0.2 {}
C {capa.sym} 2600 150 0 0 {name=Cw_sdb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 120 0 0 {name=l436 lab=sdb}
C {lab_pin.sym} 2600 180 0 0 {name=l437 lab=vss}
T {5 um} 2615 140 0 0 0.2 0.2 {}
C {capa.sym} 2750 150 0 0 {name=Cw_sd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 120 0 0 {name=l438 lab=sd}
C {lab_pin.sym} 2750 180 0 0 {name=l439 lab=vss}
T {5 um} 2765 140 0 0 0.2 0.2 {}
C {code_shown.sym} -900 -900 0 0 {name=yratio only_toplevel=false value=".param yr=0.35"}
T {yr sets y. Every tail and load of this cell is yr times its ring counterpart, so y follows from this one value.} -900 -940 0 0 0.2 0.2 {}
T {MPsu is 3 um, so up reaches out a little later; at 4 um cp2 put -10.2 fC on VBP at zero error in band 7 at ss} -900 1050 0 0 0.2 0.2 {}
