v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=shp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {follower, shifts the ring swing down by a Vgs, W=24 for matching} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=shn}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {follower, matches M1} 240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=1.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=shp}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {follower load, about 2.2 kohm for a fast fall} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2 W=0.35 L=1.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l12 lab=shn}
C {lab_pin.sym} 900 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
T {follower load, matches R1} 840 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=a1}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=shp}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {n-heavy 18/3.6, trip near the shifted common mode, wide for matching} 1140 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=a1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=shp}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vdd}
T {weak pull-up, sets the trip with M3} 1440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=b1}
C {lab_pin.sym} 1820 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=shn}
C {lab_pin.sym} 1820 0 0 1 {name=l26 lab=vss}
T {matches M3} 1740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l28 lab=b1}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=shn}
C {lab_pin.sym} 2120 0 0 1 {name=l30 lab=vdd}
T {matches M4} 2040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=vss}
T {cross-coupled, pulls a1 and b1 to one crossing} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l36 lab=b1}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 320 300 0 1 {name=l38 lab=vdd}
T {weak, 1/6 of M3 so it never latches} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 620 330 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 620 300 0 1 {name=l42 lab=vss}
T {mirror of M7} 540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l44 lab=a1}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 920 300 0 1 {name=l46 lab=vdd}
T {mirror of M8} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 1220 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 1220 300 0 1 {name=l50 lab=vss}
T {second stage, fanout about 3} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l52 lab=a2}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 1520 300 0 1 {name=l54 lab=vdd}
T {p/n of 1.5 balances the edges at tt} 1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l55 lab=b2}
C {lab_pin.sym} 1820 330 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 1820 300 0 1 {name=l58 lab=vss}
T {matches M11} 1740 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M14 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l60 lab=b2}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=b1}
C {lab_pin.sym} 2120 300 0 1 {name=l62 lab=vdd}
T {matches M12} 2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 20 600 0 1 {name=l66 lab=vss}
T {second cross-coupled pair, a third of M11} -60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l68 lab=b2}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=a2}
C {lab_pin.sym} 320 600 0 1 {name=l70 lab=vdd}
T {a third of M12} 240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M17 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l71 lab=a2}
C {lab_pin.sym} 620 630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 620 600 0 1 {name=l74 lab=vss}
T {mirror of M15} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l76 lab=a2}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 920 600 0 1 {name=l78 lab=vdd}
T {mirror of M16} 840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l79 lab=out}
C {lab_pin.sym} 1220 630 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=b2}
C {lab_pin.sym} 1220 600 0 1 {name=l82 lab=vss}
T {output inverter, drives outbuf and divider} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M20 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l84 lab=out}
C {lab_pin.sym} 1480 600 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1520 600 0 1 {name=l86 lab=vdd}
T {3/6 drives 10 fF of divider and outbuf} 1440 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l87 lab=dum}
C {lab_pin.sym} 1820 630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l89 lab=a2}
C {lab_pin.sym} 1820 600 0 1 {name=l90 lab=vss}
T {dummy, loads a2 as M19 and M20 load b2} 1740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M22 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l92 lab=dum}
C {lab_pin.sym} 2080 600 0 0 {name=l93 lab=a2}
C {lab_pin.sym} 2120 600 0 1 {name=l94 lab=vdd}
T {dummy, matches M20} 2040 500 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=Cw_shp m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l95 lab=shp}
C {lab_pin.sym} 0 930 0 1 {name=l96 lab=vss}
T {wire shp, about 15 um} -60 800 0 0 0.2 0.2 {}
C {capa.sym} 300 900 0 0 {name=Cw_shn m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 870 0 1 {name=l97 lab=shn}
C {lab_pin.sym} 300 930 0 1 {name=l98 lab=vss}
T {wire shn, about 15 um} 240 800 0 0 0.2 0.2 {}
C {capa.sym} 600 900 0 0 {name=Cw_a1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 870 0 1 {name=l99 lab=a1}
C {lab_pin.sym} 600 930 0 1 {name=l100 lab=vss}
T {wire a1, about 8 um} 540 800 0 0 0.2 0.2 {}
C {capa.sym} 900 900 0 0 {name=Cw_b1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 870 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 900 930 0 1 {name=l102 lab=vss}
T {wire b1, about 8 um} 840 800 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw_a2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 870 0 1 {name=l103 lab=a2}
C {lab_pin.sym} 1200 930 0 1 {name=l104 lab=vss}
T {wire a2, about 8 um} 1140 800 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=Cw_b2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 870 0 1 {name=l105 lab=b2}
C {lab_pin.sym} 1500 930 0 1 {name=l106 lab=vss}
T {wire b2, about 8 um} 1440 800 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=Cw_dum m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 870 0 1 {name=l107 lab=dum}
C {lab_pin.sym} 1800 930 0 1 {name=l108 lab=vss}
T {wire dum, about 5 um} 1740 800 0 0 0.2 0.2 {}
C {capa.sym} 2100 900 0 0 {name=Cw_out m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 870 0 1 {name=l109 lab=out}
C {lab_pin.sym} 2100 930 0 1 {name=l110 lab=vss}
T {wire out, about 20 um} 2040 800 0 0 0.2 0.2 {}
