v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vctrl}
C {opin.sym} -300 -340 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=band0}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=band2}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=bandb0}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {band0 inverter} 170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l5 lab=bandb0}
C {lab_pin.sym} 980 100 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 1020 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l8 lab=vss}
T {static logic, minimum size} 1070 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 1920 130 0 1 {name=l11 lab=bandb1}
C {lab_pin.sym} 1920 100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l13 lab=bandb1}
C {lab_pin.sym} 2780 100 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 2820 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 120 350 0 1 {name=l19 lab=bandb2}
C {lab_pin.sym} 120 320 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l21 lab=bandb2}
C {lab_pin.sym} 980 320 0 0 {name=l22 lab=band2}
C {lab_pin.sym} 1020 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 320 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MTNN0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 1880 320 0 0 {name=l26 lab=band0}
C {lab_pin.sym} 1920 350 0 1 {name=l27 lab=vbn0}
C {lab_pin.sym} 1920 320 0 1 {name=l28 lab=vss}
T {vbn finger switch, carries no dc current so one unit is enough} 1970 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 320 0 0 {name=MTPN0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l29 lab=vbn0}
C {lab_pin.sym} 2780 320 0 0 {name=l30 lab=bandb0}
C {lab_pin.sym} 2820 350 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 2820 320 0 1 {name=l32 lab=vdd}
T {pmos half, passes the upper part of the swing} 2870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MOFN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l33 lab=vbn0}
C {lab_pin.sym} 80 540 0 0 {name=l34 lab=bandb0}
C {lab_pin.sym} 120 570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l36 lab=vss}
T {holds an off tail finger at vss} 170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MTNP0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l37 lab=vctrl}
C {lab_pin.sym} 980 540 0 0 {name=l38 lab=band0}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=vctrl0}
C {lab_pin.sym} 1020 540 0 1 {name=l40 lab=vss}
T {vctrl finger switch, gate load only} 1070 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 540 0 0 {name=MTPP0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l41 lab=vctrl0}
C {lab_pin.sym} 1880 540 0 0 {name=l42 lab=bandb0}
C {lab_pin.sym} 1920 570 0 1 {name=l43 lab=vctrl}
C {lab_pin.sym} 1920 540 0 1 {name=l44 lab=vdd}
T {pmos half, passes the upper part of the swing} 1970 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=MOFP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2780 540 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 2820 570 0 1 {name=l47 lab=vctrl0}
C {lab_pin.sym} 2820 540 0 1 {name=l48 lab=vdd}
T {holds an off load finger at vdd} 2870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MTNN1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 80 760 0 0 {name=l50 lab=band1}
C {lab_pin.sym} 120 790 0 1 {name=l51 lab=vbn1}
C {lab_pin.sym} 120 760 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=MTPN1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l53 lab=vbn1}
C {lab_pin.sym} 980 760 0 0 {name=l54 lab=bandb1}
C {lab_pin.sym} 1020 790 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 1020 760 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=MOFN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l57 lab=vbn1}
C {lab_pin.sym} 1880 760 0 0 {name=l58 lab=bandb1}
C {lab_pin.sym} 1920 790 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1920 760 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MTNP1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l61 lab=vctrl}
C {lab_pin.sym} 2780 760 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 2820 790 0 1 {name=l63 lab=vctrl1}
C {lab_pin.sym} 2820 760 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MTPP1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l65 lab=vctrl1}
C {lab_pin.sym} 80 980 0 0 {name=l66 lab=bandb1}
C {lab_pin.sym} 120 1010 0 1 {name=l67 lab=vctrl}
C {lab_pin.sym} 120 980 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 980 0 0 {name=MOFP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 980 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 1020 1010 0 1 {name=l71 lab=vctrl1}
C {lab_pin.sym} 1020 980 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=MTNN2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} 1880 980 0 0 {name=l74 lab=band2}
C {lab_pin.sym} 1920 1010 0 1 {name=l75 lab=vbn2}
C {lab_pin.sym} 1920 980 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=MTPN2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l77 lab=vbn2}
C {lab_pin.sym} 2780 980 0 0 {name=l78 lab=bandb2}
C {lab_pin.sym} 2820 1010 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 2820 980 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MOFN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l81 lab=vbn2}
C {lab_pin.sym} 80 1200 0 0 {name=l82 lab=bandb2}
C {lab_pin.sym} 120 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 1200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MTNP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l85 lab=vctrl}
C {lab_pin.sym} 980 1200 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 1020 1230 0 1 {name=l87 lab=vctrl2}
C {lab_pin.sym} 1020 1200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MTPP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l89 lab=vctrl2}
C {lab_pin.sym} 1880 1200 0 0 {name=l90 lab=bandb2}
C {lab_pin.sym} 1920 1230 0 1 {name=l91 lab=vctrl}
C {lab_pin.sym} 1920 1200 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MOFP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l94 lab=band2}
C {lab_pin.sym} 2820 1230 0 1 {name=l95 lab=vctrl2}
C {lab_pin.sym} 2820 1200 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MRP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l97 lab=a}
C {lab_pin.sym} 80 1420 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 120 1450 0 1 {name=l99 lab=rt}
C {lab_pin.sym} 120 1420 0 1 {name=l100 lab=vss}
T {replica pair device, gate at vdd so the whole tail current flows in one load} 170 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1420 0 0 {name=MTR L=0.5 W=38.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1390 0 1 {name=l101 lab=rt}
C {lab_pin.sym} 980 1420 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1020 1450 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1420 0 1 {name=l104 lab=vss}
T {tail, base units, L=0.5 for output resistance and flicker noise} 1070 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1420 0 0 {name=MTR0 L=0.5 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1390 0 1 {name=l105 lab=rt}
C {lab_pin.sym} 1880 1420 0 0 {name=l106 lab=vbn0}
C {lab_pin.sym} 1920 1450 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1920 1420 0 1 {name=l108 lab=vss}
T {tail finger, weight 1} 1970 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1420 0 0 {name=MTR1 L=0.5 W=19.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1390 0 1 {name=l109 lab=rt}
C {lab_pin.sym} 2780 1420 0 0 {name=l110 lab=vbn1}
C {lab_pin.sym} 2820 1450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2820 1420 0 1 {name=l112 lab=vss}
T {tail finger, weight 2} 2870 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=MTR2 L=0.5 W=38.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l113 lab=rt}
C {lab_pin.sym} 80 1640 0 0 {name=l114 lab=vbn2}
C {lab_pin.sym} 120 1670 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 120 1640 0 1 {name=l116 lab=vss}
T {tail finger, weight 4} 170 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1640 0 0 {name=MLDR L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 980 1640 0 0 {name=l118 lab=a}
C {lab_pin.sym} 1020 1670 0 1 {name=l119 lab=a}
C {lab_pin.sym} 1020 1640 0 1 {name=l120 lab=vdd}
T {diode load, base units, L=0.15 because pfet Vt rises to 0.9 V at L=0.3} 1070 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1640 0 0 {name=MLCR L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1610 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1880 1640 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 1920 1670 0 1 {name=l123 lab=a}
C {lab_pin.sym} 1920 1640 0 1 {name=l124 lab=vdd}
T {second load device, equal to the diode} 1970 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1640 0 0 {name=MLDR0 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1610 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2780 1640 0 0 {name=l126 lab=gr_0}
C {lab_pin.sym} 2820 1670 0 1 {name=l127 lab=a}
C {lab_pin.sym} 2820 1640 0 1 {name=l128 lab=vdd}
T {diode finger, weight 1} 2870 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=MTNDR0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l129 lab=a}
C {lab_pin.sym} 80 1860 0 0 {name=l130 lab=band0}
C {lab_pin.sym} 120 1890 0 1 {name=l131 lab=gr_0}
C {lab_pin.sym} 120 1860 0 1 {name=l132 lab=vss}
T {joins the finger gate to its drain, width scales with the finger for 20 ps RC} 170 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1860 0 0 {name=MTPDR0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l133 lab=gr_0}
C {lab_pin.sym} 980 1860 0 0 {name=l134 lab=bandb0}
C {lab_pin.sym} 1020 1890 0 1 {name=l135 lab=a}
C {lab_pin.sym} 1020 1860 0 1 {name=l136 lab=vdd}
T {pmos half, passes the upper part of the swing} 1070 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1860 0 0 {name=MUDR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1880 1860 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 1920 1890 0 1 {name=l139 lab=gr_0}
C {lab_pin.sym} 1920 1860 0 1 {name=l140 lab=vdd}
T {parks an off diode finger at vdd} 1970 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1860 0 0 {name=MLCR0 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2780 1860 0 0 {name=l142 lab=vctrl0}
C {lab_pin.sym} 2820 1890 0 1 {name=l143 lab=a}
C {lab_pin.sym} 2820 1860 0 1 {name=l144 lab=vdd}
T {vctrl-gated finger, weight 1} 2870 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=MLDR1 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 80 2080 0 0 {name=l146 lab=gr_1}
C {lab_pin.sym} 120 2110 0 1 {name=l147 lab=a}
C {lab_pin.sym} 120 2080 0 1 {name=l148 lab=vdd}
T {diode finger, weight 2} 170 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2080 0 0 {name=MTNDR1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 1 {name=l149 lab=a}
C {lab_pin.sym} 980 2080 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 1020 2110 0 1 {name=l151 lab=gr_1}
C {lab_pin.sym} 1020 2080 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2080 0 0 {name=MTPDR1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2050 0 1 {name=l153 lab=gr_1}
C {lab_pin.sym} 1880 2080 0 0 {name=l154 lab=bandb1}
C {lab_pin.sym} 1920 2110 0 1 {name=l155 lab=a}
C {lab_pin.sym} 1920 2080 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2080 0 0 {name=MUDR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2780 2080 0 0 {name=l158 lab=band1}
C {lab_pin.sym} 2820 2110 0 1 {name=l159 lab=gr_1}
C {lab_pin.sym} 2820 2080 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MLCR1 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 80 2300 0 0 {name=l162 lab=vctrl1}
C {lab_pin.sym} 120 2330 0 1 {name=l163 lab=a}
C {lab_pin.sym} 120 2300 0 1 {name=l164 lab=vdd}
T {vctrl-gated finger, weight 2} 170 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2300 0 0 {name=MLDR2 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 980 2300 0 0 {name=l166 lab=gr_2}
C {lab_pin.sym} 1020 2330 0 1 {name=l167 lab=a}
C {lab_pin.sym} 1020 2300 0 1 {name=l168 lab=vdd}
T {diode finger, weight 4} 1070 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2300 0 0 {name=MTNDR2 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2270 0 1 {name=l169 lab=a}
C {lab_pin.sym} 1880 2300 0 0 {name=l170 lab=band2}
C {lab_pin.sym} 1920 2330 0 1 {name=l171 lab=gr_2}
C {lab_pin.sym} 1920 2300 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2300 0 0 {name=MTPDR2 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2270 0 1 {name=l173 lab=gr_2}
C {lab_pin.sym} 2780 2300 0 0 {name=l174 lab=bandb2}
C {lab_pin.sym} 2820 2330 0 1 {name=l175 lab=a}
C {lab_pin.sym} 2820 2300 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2520 0 0 {name=MUDR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2490 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 80 2520 0 0 {name=l178 lab=band2}
C {lab_pin.sym} 120 2550 0 1 {name=l179 lab=gr_2}
C {lab_pin.sym} 120 2520 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2520 0 0 {name=MLCR2 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2490 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 980 2520 0 0 {name=l182 lab=vctrl2}
C {lab_pin.sym} 1020 2550 0 1 {name=l183 lab=a}
C {lab_pin.sym} 1020 2520 0 1 {name=l184 lab=vdd}
T {vctrl-gated finger, weight 4} 1070 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2520 0 0 {name=MAT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2490 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1880 2520 0 0 {name=l186 lab=vctrl}
C {lab_pin.sym} 1920 2550 0 1 {name=l187 lab=as}
C {lab_pin.sym} 1920 2520 0 1 {name=l188 lab=vdd}
T {amp tail gated by vctrl, tracks the load current} 1970 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2520 0 0 {name=MA1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2490 0 1 {name=l189 lab=as}
C {lab_pin.sym} 2780 2520 0 0 {name=l190 lab=a}
C {lab_pin.sym} 2820 2550 0 1 {name=l191 lab=am}
C {lab_pin.sym} 2820 2520 0 1 {name=l192 lab=vdd}
T {replica output side, L=0.15 for headroom at vctrl = vdd - 0.75} 2870 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2740 0 0 {name=MA2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l193 lab=as}
C {lab_pin.sym} 80 2740 0 0 {name=l194 lab=vctrl}
C {lab_pin.sym} 120 2770 0 1 {name=l195 lab=vbn}
C {lab_pin.sym} 120 2740 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2740 0 0 {name=MAM1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2710 0 1 {name=l197 lab=am}
C {lab_pin.sym} 980 2740 0 0 {name=l198 lab=am}
C {lab_pin.sym} 1020 2770 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1020 2740 0 1 {name=l200 lab=vss}
T {mirror load} 1070 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2740 0 0 {name=MAM2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2710 0 1 {name=l201 lab=vbn}
C {lab_pin.sym} 1880 2740 0 0 {name=l202 lab=am}
C {lab_pin.sym} 1920 2770 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1920 2740 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2740 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2710 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2780 2740 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2820 2770 0 1 {name=l207 lab=su}
C {lab_pin.sym} 2820 2740 0 1 {name=l208 lab=vdd}
T {weak pull-up, a few uA} 2870 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2960 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2930 0 1 {name=l209 lab=su}
C {lab_pin.sym} 80 2960 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 120 2990 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 120 2960 0 1 {name=l212 lab=vss}
T {senses vbn, pulls su low once biased} 170 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2960 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 980 2960 0 0 {name=l214 lab=su}
C {lab_pin.sym} 1020 2990 0 1 {name=l215 lab=vbn}
C {lab_pin.sym} 1020 2960 0 1 {name=l216 lab=vss}
T {injects into vbn while vbn is low, off once su falls below vbn + Vt} 1070 2920 0 0 0.2 0.2 {}
C {capa.sym} 1900 2960 0 0 {name=Cw_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2930 0 1 {name=l217 lab=a}
C {lab_pin.sym} 1900 2990 0 1 {name=l218 lab=vss}
T {replica output, about 20 um} 1940 2920 0 0 0.2 0.2 {}
C {capa.sym} 2800 2960 0 0 {name=Cw_rt m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2930 0 1 {name=l219 lab=rt}
C {lab_pin.sym} 2800 2990 0 1 {name=l220 lab=vss}
T {tail node, about 10 um} 2840 2920 0 0 0.2 0.2 {}
C {capa.sym} 100 3180 0 0 {name=Cw_as m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3150 0 1 {name=l221 lab=as}
C {lab_pin.sym} 100 3210 0 1 {name=l222 lab=vss}
T {amp tail, about 10 um} 140 3140 0 0 0.2 0.2 {}
C {capa.sym} 1000 3180 0 0 {name=Cw_am m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 3150 0 1 {name=l223 lab=am}
C {lab_pin.sym} 1000 3210 0 1 {name=l224 lab=vss}
T {mirror gate, about 10 um} 1040 3140 0 0 0.2 0.2 {}
C {capa.sym} 1900 3180 0 0 {name=Cw_su m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3150 0 1 {name=l225 lab=su}
C {lab_pin.sym} 1900 3210 0 1 {name=l226 lab=vss}
T {start-up sense, about 10 um} 1940 3140 0 0 0.2 0.2 {}
C {capa.sym} 2800 3180 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 3150 0 1 {name=l227 lab=vbn}
C {lab_pin.sym} 2800 3210 0 1 {name=l228 lab=vss}
T {bias line, about 100 um} 2840 3140 0 0 0.2 0.2 {}
C {capa.sym} 100 3400 0 0 {name=Cw_vctrl m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3370 0 1 {name=l229 lab=vctrl}
C {lab_pin.sym} 100 3430 0 1 {name=l230 lab=vss}
T {control line, about 100 um} 140 3360 0 0 0.2 0.2 {}
C {capa.sym} 1000 3400 0 0 {name=Cw_vbn0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 3370 0 1 {name=l231 lab=vbn0}
C {lab_pin.sym} 1000 3430 0 1 {name=l232 lab=vss}
T {finger gate, about 20 um} 1040 3360 0 0 0.2 0.2 {}
C {capa.sym} 1900 3400 0 0 {name=Cw_vbn1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3370 0 1 {name=l233 lab=vbn1}
C {lab_pin.sym} 1900 3430 0 1 {name=l234 lab=vss}
T {finger gate, about 20 um} 1940 3360 0 0 0.2 0.2 {}
C {capa.sym} 2800 3400 0 0 {name=Cw_vbn2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 3370 0 1 {name=l235 lab=vbn2}
C {lab_pin.sym} 2800 3430 0 1 {name=l236 lab=vss}
T {finger gate, about 20 um} 2840 3360 0 0 0.2 0.2 {}
C {capa.sym} 100 3620 0 0 {name=Cw_vctrl0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3590 0 1 {name=l237 lab=vctrl0}
C {lab_pin.sym} 100 3650 0 1 {name=l238 lab=vss}
T {finger gate, about 20 um} 140 3580 0 0 0.2 0.2 {}
C {capa.sym} 1000 3620 0 0 {name=Cw_vctrl1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 3590 0 1 {name=l239 lab=vctrl1}
C {lab_pin.sym} 1000 3650 0 1 {name=l240 lab=vss}
T {finger gate, about 20 um} 1040 3580 0 0 0.2 0.2 {}
C {capa.sym} 1900 3620 0 0 {name=Cw_vctrl2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3590 0 1 {name=l241 lab=vctrl2}
C {lab_pin.sym} 1900 3650 0 1 {name=l242 lab=vss}
T {finger gate, about 20 um} 1940 3580 0 0 0.2 0.2 {}
C {capa.sym} 2800 3620 0 0 {name=Cw_gr_0 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 3590 0 1 {name=l243 lab=gr_0}
C {lab_pin.sym} 2800 3650 0 1 {name=l244 lab=vss}
T {diode finger gate, about 5 um} 2840 3580 0 0 0.2 0.2 {}
C {capa.sym} 100 3840 0 0 {name=Cw_gr_1 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 3810 0 1 {name=l245 lab=gr_1}
C {lab_pin.sym} 100 3870 0 1 {name=l246 lab=vss}
T {diode finger gate, about 5 um} 140 3800 0 0 0.2 0.2 {}
C {capa.sym} 1000 3840 0 0 {name=Cw_gr_2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 3810 0 1 {name=l247 lab=gr_2}
C {lab_pin.sym} 1000 3870 0 1 {name=l248 lab=vss}
T {diode finger gate, about 5 um} 1040 3800 0 0 0.2 0.2 {}
C {capa.sym} 1900 3840 0 0 {name=Cw_band0 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3810 0 1 {name=l249 lab=band0}
C {lab_pin.sym} 1900 3870 0 1 {name=l250 lab=vss}
T {band line, about 30 um} 1940 3800 0 0 0.2 0.2 {}
C {capa.sym} 2800 3840 0 0 {name=Cw_bandb0 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 3810 0 1 {name=l251 lab=bandb0}
C {lab_pin.sym} 2800 3870 0 1 {name=l252 lab=vss}
T {band line, about 30 um} 2840 3800 0 0 0.2 0.2 {}
C {capa.sym} 100 4060 0 0 {name=Cw_band1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 4030 0 1 {name=l253 lab=band1}
C {lab_pin.sym} 100 4090 0 1 {name=l254 lab=vss}
T {band line, about 30 um} 140 4020 0 0 0.2 0.2 {}
C {capa.sym} 1000 4060 0 0 {name=Cw_bandb1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 4030 0 1 {name=l255 lab=bandb1}
C {lab_pin.sym} 1000 4090 0 1 {name=l256 lab=vss}
T {band line, about 30 um} 1040 4020 0 0 0.2 0.2 {}
C {capa.sym} 1900 4060 0 0 {name=Cw_band2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 4030 0 1 {name=l257 lab=band2}
C {lab_pin.sym} 1900 4090 0 1 {name=l258 lab=vss}
T {band line, about 30 um} 1940 4020 0 0 0.2 0.2 {}
C {capa.sym} 2800 4060 0 0 {name=Cw_bandb2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 4030 0 1 {name=l259 lab=bandb2}
C {lab_pin.sym} 2800 4090 0 1 {name=l260 lab=vss}
T {band line, about 30 um} 2840 4020 0 0 0.2 0.2 {}
