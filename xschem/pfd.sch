v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=en}
C {opin.sym} -600 -300 0 0 {name=p6 lab=up}
C {opin.sym} -600 -280 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -260 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -240 0 0 {name=p9 lab=dnb}
T {Tri-state PFD. up asks for a faster ring and pulls VCTRL down through the pumps, dn pushes it up.} -600 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -200 -300 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 -320 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -290 -300 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -290 -280 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} -110 -320 0 0 {name=l13 lab=qu}
T {ref edge sets up} -260 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -200 -100 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 -120 0 0 {name=l14 lab=fb}
C {lab_pin.sym} -290 -100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -290 -80 0 0 {name=l16 lab=rstb}
C {lab_pin.sym} -110 -120 0 0 {name=l17 lab=qd}
T {fb edge sets dn} -260 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 100 -200 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 -220 0 0 {name=l18 lab=qu}
C {lab_pin.sym} 40 -180 0 0 {name=l19 lab=qd}
C {lab_pin.sym} 160 -200 0 0 {name=l20 lab=rn}
C {sky130_stdcells/dlygate4sd1_1.sym} 300 -200 0 0 {name=xdly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -200 0 0 {name=l21 lab=rn}
C {lab_pin.sym} 340 -200 0 0 {name=l22 lab=rnd}
T {reset delay, keeps both pumps on past their turn-on to avoid a dead zone} 240 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 -200 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 -220 0 0 {name=l23 lab=rnd}
C {lab_pin.sym} 440 -180 0 0 {name=l24 lab=en}
C {lab_pin.sym} 560 -200 0 0 {name=l25 lab=rstb}
T {en low holds both flops in reset} 440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 100 0 0 {name=MPupe L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 70 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -630 130 0 0 {name=l27 lab=up_a}
C {lab_pin.sym} -670 100 0 0 {name=l28 lab=en}
C {lab_pin.sym} -630 100 0 0 {name=l29 lab=vdd}
T {en low forces up low without waiting for the flop reset} -610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 220 0 0 {name=MNupe L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 190 0 0 {name=l30 lab=up_s}
C {lab_pin.sym} -630 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -670 220 0 0 {name=l32 lab=en}
C {lab_pin.sym} -630 220 0 0 {name=l33 lab=vss}
T {at the foot and wide, the stack pulls down about like 1 um} -610 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=MPup1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -380 130 0 0 {name=l35 lab=up_a}
C {lab_pin.sym} -420 100 0 0 {name=l36 lab=qu}
C {lab_pin.sym} -380 100 0 0 {name=l37 lab=vdd}
T {2 um, as the inverters that follow} -360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 220 0 0 {name=MNup1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 190 0 0 {name=l38 lab=up_a}
C {lab_pin.sym} -380 250 0 0 {name=l39 lab=up_s}
C {lab_pin.sym} -420 220 0 0 {name=l40 lab=qu}
C {lab_pin.sym} -380 220 0 0 {name=l41 lab=vss}
T {narrow, light load on qu, which also starts the reset} -360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=MNupt L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 70 0 0 {name=l42 lab=up_t}
C {lab_pin.sym} -130 130 0 0 {name=l43 lab=up_a}
C {lab_pin.sym} -170 100 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -130 100 0 0 {name=l45 lab=vss}
T {pass gate, matches the inverter beside it} -110 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 220 0 0 {name=MPupt L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 190 0 0 {name=l46 lab=up_a}
C {lab_pin.sym} -130 250 0 0 {name=l47 lab=up_t}
C {lab_pin.sym} -170 220 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -130 220 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPupb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l51 lab=up_b}
C {lab_pin.sym} 80 100 0 0 {name=l52 lab=up_a}
C {lab_pin.sym} 120 100 0 0 {name=l53 lab=vdd}
T {2:1, as the first stage} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MNupb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l54 lab=up_b}
C {lab_pin.sym} 120 250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 80 220 0 0 {name=l56 lab=up_a}
C {lab_pin.sym} 120 220 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 100 0 0 {name=MPupo L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 70 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 370 130 0 0 {name=l59 lab=up}
C {lab_pin.sym} 330 100 0 0 {name=l60 lab=up_t}
C {lab_pin.sym} 370 100 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 220 0 0 {name=MNupo L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 190 0 0 {name=l62 lab=up}
C {lab_pin.sym} 370 250 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 330 220 0 0 {name=l64 lab=up_t}
C {lab_pin.sym} 370 220 0 0 {name=l65 lab=vss}
T {drives two pump switch pairs and lockdet} 390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPupob L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 620 130 0 0 {name=l67 lab=upb}
C {lab_pin.sym} 580 100 0 0 {name=l68 lab=up_b}
C {lab_pin.sym} 620 100 0 0 {name=l69 lab=vdd}
T {as the up driver, for equal edges} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNupob L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 620 250 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 580 220 0 0 {name=l72 lab=up_b}
C {lab_pin.sym} 620 220 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 100 0 0 {name=MPupk1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 70 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 870 130 0 0 {name=l75 lab=up}
C {lab_pin.sym} 830 100 0 0 {name=l76 lab=upb}
C {lab_pin.sym} 870 100 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 220 0 0 {name=MNupk1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 190 0 0 {name=l78 lab=up}
C {lab_pin.sym} 870 250 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 830 220 0 0 {name=l80 lab=upb}
C {lab_pin.sym} 870 220 0 0 {name=l81 lab=vss}
T {weak cross-coupled pair pulls the crossing to mid-supply} 890 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPupk2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1120 130 0 0 {name=l83 lab=upb}
C {lab_pin.sym} 1080 100 0 0 {name=l84 lab=up}
C {lab_pin.sym} 1120 100 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MNupk2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l86 lab=upb}
C {lab_pin.sym} 1120 250 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1080 220 0 0 {name=l88 lab=up}
C {lab_pin.sym} 1120 220 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -650 500 0 0 {name=MPdne L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 470 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -630 530 0 0 {name=l91 lab=dn_a}
C {lab_pin.sym} -670 500 0 0 {name=l92 lab=en}
C {lab_pin.sym} -630 500 0 0 {name=l93 lab=vdd}
T {en low forces dn low without waiting for the flop reset} -610 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 620 0 0 {name=MNdne L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 590 0 0 {name=l94 lab=dn_s}
C {lab_pin.sym} -630 650 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -670 620 0 0 {name=l96 lab=en}
C {lab_pin.sym} -630 620 0 0 {name=l97 lab=vss}
T {at the foot and wide, the stack pulls down about like 1 um} -610 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 500 0 0 {name=MPdn1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} -380 530 0 0 {name=l99 lab=dn_a}
C {lab_pin.sym} -420 500 0 0 {name=l100 lab=qd}
C {lab_pin.sym} -380 500 0 0 {name=l101 lab=vdd}
T {2 um, as the inverters that follow} -360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 620 0 0 {name=MNdn1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 590 0 0 {name=l102 lab=dn_a}
C {lab_pin.sym} -380 650 0 0 {name=l103 lab=dn_s}
C {lab_pin.sym} -420 620 0 0 {name=l104 lab=qd}
C {lab_pin.sym} -380 620 0 0 {name=l105 lab=vss}
T {narrow, light load on qd, which also starts the reset} -360 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 500 0 0 {name=MNdnt L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 470 0 0 {name=l106 lab=dn_t}
C {lab_pin.sym} -130 530 0 0 {name=l107 lab=dn_a}
C {lab_pin.sym} -170 500 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -130 500 0 0 {name=l109 lab=vss}
T {pass gate, matches the inverter beside it} -110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 620 0 0 {name=MPdnt L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 590 0 0 {name=l110 lab=dn_a}
C {lab_pin.sym} -130 650 0 0 {name=l111 lab=dn_t}
C {lab_pin.sym} -170 620 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -130 620 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MPdnb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l115 lab=dn_b}
C {lab_pin.sym} 80 500 0 0 {name=l116 lab=dn_a}
C {lab_pin.sym} 120 500 0 0 {name=l117 lab=vdd}
T {2:1, as the first stage} 140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MNdnb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l118 lab=dn_b}
C {lab_pin.sym} 120 650 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 80 620 0 0 {name=l120 lab=dn_a}
C {lab_pin.sym} 120 620 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 500 0 0 {name=MPdno L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 370 530 0 0 {name=l123 lab=dn}
C {lab_pin.sym} 330 500 0 0 {name=l124 lab=dn_t}
C {lab_pin.sym} 370 500 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 620 0 0 {name=MNdno L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 590 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 370 650 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 330 620 0 0 {name=l128 lab=dn_t}
C {lab_pin.sym} 370 620 0 0 {name=l129 lab=vss}
T {drives two pump switch pairs and lockdet} 390 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPdnob L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l131 lab=dnb}
C {lab_pin.sym} 580 500 0 0 {name=l132 lab=dn_b}
C {lab_pin.sym} 620 500 0 0 {name=l133 lab=vdd}
T {as the dn driver, for equal edges} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MNdnob L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l134 lab=dnb}
C {lab_pin.sym} 620 650 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 580 620 0 0 {name=l136 lab=dn_b}
C {lab_pin.sym} 620 620 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 500 0 0 {name=MPdnk1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 470 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 870 530 0 0 {name=l139 lab=dn}
C {lab_pin.sym} 830 500 0 0 {name=l140 lab=dnb}
C {lab_pin.sym} 870 500 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 620 0 0 {name=MNdnk1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 590 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 870 650 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 830 620 0 0 {name=l144 lab=dnb}
C {lab_pin.sym} 870 620 0 0 {name=l145 lab=vss}
T {weak cross-coupled pair pulls the crossing to mid-supply} 890 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MPdnk2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1120 530 0 0 {name=l147 lab=dnb}
C {lab_pin.sym} 1080 500 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 1120 500 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 620 0 0 {name=MNdnk2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 590 0 0 {name=l150 lab=dnb}
C {lab_pin.sym} 1120 650 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1080 620 0 0 {name=l152 lab=dn}
C {lab_pin.sym} 1120 620 0 0 {name=l153 lab=vss}
C {capa.sym} 1400 -300 0 0 {name=Cw_ref m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l154 lab=ref}
C {lab_pin.sym} 1400 -270 0 0 {name=l155 lab=vss}
T {20 um} 1415 -310 0 0 0.2 0.2 {}
C {capa.sym} 1550 -300 0 0 {name=Cw_fb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -330 0 0 {name=l156 lab=fb}
C {lab_pin.sym} 1550 -270 0 0 {name=l157 lab=vss}
T {20 um} 1565 -310 0 0 0.2 0.2 {}
C {capa.sym} 1700 -300 0 0 {name=Cw_en m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1700 -270 0 0 {name=l159 lab=vss}
T {60 um, to the reset gate and both output stages} 1715 -310 0 0 0.2 0.2 {}
C {capa.sym} 1850 -300 0 0 {name=Cw_qu m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -330 0 0 {name=l160 lab=qu}
C {lab_pin.sym} 1850 -270 0 0 {name=l161 lab=vss}
T {8 um} 1865 -310 0 0 0.2 0.2 {}
C {capa.sym} 2000 -300 0 0 {name=Cw_qd m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -330 0 0 {name=l162 lab=qd}
C {lab_pin.sym} 2000 -270 0 0 {name=l163 lab=vss}
T {8 um} 2015 -310 0 0 0.2 0.2 {}
C {capa.sym} 2150 -300 0 0 {name=Cw_rn m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2150 -330 0 0 {name=l164 lab=rn}
C {lab_pin.sym} 2150 -270 0 0 {name=l165 lab=vss}
T {5 um} 2165 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 -150 0 0 {name=Cw_rnd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -180 0 0 {name=l166 lab=rnd}
C {lab_pin.sym} 1400 -120 0 0 {name=l167 lab=vss}
T {5 um} 1415 -160 0 0 0.2 0.2 {}
C {capa.sym} 1550 -150 0 0 {name=Cw_rstb m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -180 0 0 {name=l168 lab=rstb}
C {lab_pin.sym} 1550 -120 0 0 {name=l169 lab=vss}
T {15 um} 1565 -160 0 0 0.2 0.2 {}
C {capa.sym} 1700 -150 0 0 {name=Cw_up_a m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -180 0 0 {name=l170 lab=up_a}
C {lab_pin.sym} 1700 -120 0 0 {name=l171 lab=vss}
T {6 um} 1715 -160 0 0 0.2 0.2 {}
C {capa.sym} 1850 -150 0 0 {name=Cw_up_t m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -180 0 0 {name=l172 lab=up_t}
C {lab_pin.sym} 1850 -120 0 0 {name=l173 lab=vss}
T {4 um} 1865 -160 0 0 0.2 0.2 {}
C {capa.sym} 2000 -150 0 0 {name=Cw_up_b m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -180 0 0 {name=l174 lab=up_b}
C {lab_pin.sym} 2000 -120 0 0 {name=l175 lab=vss}
T {4 um} 2015 -160 0 0 0.2 0.2 {}
C {capa.sym} 2150 -150 0 0 {name=Cw_up_s m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2150 -180 0 0 {name=l176 lab=up_s}
C {lab_pin.sym} 2150 -120 0 0 {name=l177 lab=vss}
T {2 um} 2165 -160 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=Cw_dn_a m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l178 lab=dn_a}
C {lab_pin.sym} 1400 30 0 0 {name=l179 lab=vss}
T {6 um} 1415 -10 0 0 0.2 0.2 {}
C {capa.sym} 1550 0 0 0 {name=Cw_dn_t m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -30 0 0 {name=l180 lab=dn_t}
C {lab_pin.sym} 1550 30 0 0 {name=l181 lab=vss}
T {4 um} 1565 -10 0 0 0.2 0.2 {}
C {capa.sym} 1700 0 0 0 {name=Cw_dn_b m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -30 0 0 {name=l182 lab=dn_b}
C {lab_pin.sym} 1700 30 0 0 {name=l183 lab=vss}
T {4 um} 1715 -10 0 0 0.2 0.2 {}
C {capa.sym} 1850 0 0 0 {name=Cw_dn_s m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -30 0 0 {name=l184 lab=dn_s}
C {lab_pin.sym} 1850 30 0 0 {name=l185 lab=vss}
T {2 um} 1865 -10 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw_up m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -30 0 0 {name=l186 lab=up}
C {lab_pin.sym} 2000 30 0 0 {name=l187 lab=vss}
T {120 um, to both pumps and lockdet} 2015 -10 0 0 0.2 0.2 {}
C {capa.sym} 2150 0 0 0 {name=Cw_upb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2150 -30 0 0 {name=l188 lab=upb}
C {lab_pin.sym} 2150 30 0 0 {name=l189 lab=vss}
T {100 um, to both pumps} 2165 -10 0 0 0.2 0.2 {}
C {capa.sym} 1400 150 0 0 {name=Cw_dn m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 120 0 0 {name=l190 lab=dn}
C {lab_pin.sym} 1400 180 0 0 {name=l191 lab=vss}
T {120 um, to both pumps and lockdet} 1415 140 0 0 0.2 0.2 {}
C {capa.sym} 1550 150 0 0 {name=Cw_dnb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 120 0 0 {name=l192 lab=dnb}
C {lab_pin.sym} 1550 180 0 0 {name=l193 lab=vss}
T {100 um, to both pumps} 1565 140 0 0 0.2 0.2 {}
