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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {bias, about 9 kohm, 83 uA into M11} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vb}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
T {bias diode, mirrored 1:2 into each tail} 240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=xa}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=ta}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
T {pair A on the ring outputs, no level shift, so the input common mode may fall to 0.8 V} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=a0}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=ta}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
T {matches M1, steers the whole tail within 0.4 V of input} 840 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=xa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
T {mirror diode of A} 1140 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=a0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=xa}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
T {mirror output, a0 follows inp nearly rail to rail} 1440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=ta}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vb}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vss}
T {tail of A, 170 uA, L=0.5 for output resistance} 1740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=xb}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
T {pair B, inputs swapped against A} 2040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=b0}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=tb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
T {matches M6} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 320 300 0 1 {name=l39 lab=vdd}
T {mirror diode of B} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l41 lab=b0}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 620 300 0 1 {name=l43 lab=vdd}
T {mirror output of B, b0 follows inn} 540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l44 lab=tb}
C {lab_pin.sym} 920 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=vb}
C {lab_pin.sym} 920 300 0 1 {name=l47 lab=vss}
T {tail of B, matches M5} 840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=a1}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=a0}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=vss}
T {p-heavy 1.5/6, trip above the tail node where a0 bottoms} 1140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l53 lab=a1}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=a0}
C {lab_pin.sym} 1520 300 0 1 {name=l55 lab=vdd}
T {pull-up of the a side} 1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l56 lab=b1}
C {lab_pin.sym} 1820 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=b0}
C {lab_pin.sym} 1820 300 0 1 {name=l59 lab=vss}
T {matches M12} 1740 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M15 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l61 lab=b1}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=b0}
C {lab_pin.sym} 2120 300 0 1 {name=l63 lab=vdd}
T {matches M13} 2040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=b1}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
T {cross-coupled, pulls a1 and b1 to one crossing} -60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l69 lab=b1}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=a1}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=vdd}
T {weak, a third of M13 so it never latches} 240 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l72 lab=a1}
C {lab_pin.sym} 620 630 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=b1}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=vss}
T {mirror of M16} 540 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=b1}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vdd}
T {mirror of M17} 840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=a2}
C {lab_pin.sym} 1220 630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=a1}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=vss}
T {second stage, fanout about 3} 1140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M21 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l85 lab=a2}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 1520 600 0 1 {name=l87 lab=vdd}
T {p/n of 1.5 balances the edges at tt} 1440 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l88 lab=b2}
C {lab_pin.sym} 1820 630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=b1}
C {lab_pin.sym} 1820 600 0 1 {name=l91 lab=vss}
T {matches M20} 1740 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M23 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=b2}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=b1}
C {lab_pin.sym} 2120 600 0 1 {name=l95 lab=vdd}
T {matches M21} 2040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M24 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l96 lab=b2}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=a2}
C {lab_pin.sym} 20 900 0 1 {name=l99 lab=vss}
T {second cross-coupled pair, a third of M20} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l101 lab=b2}
C {lab_pin.sym} 280 900 0 0 {name=l102 lab=a2}
C {lab_pin.sym} 320 900 0 1 {name=l103 lab=vdd}
T {a third of M21} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M26 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l104 lab=a2}
C {lab_pin.sym} 620 930 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 620 900 0 1 {name=l107 lab=vss}
T {mirror of M24} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 920 930 0 1 {name=l109 lab=a2}
C {lab_pin.sym} 880 900 0 0 {name=l110 lab=b2}
C {lab_pin.sym} 920 900 0 1 {name=l111 lab=vdd}
T {mirror of M25} 840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M28 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l112 lab=out}
C {lab_pin.sym} 1220 930 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=b2}
C {lab_pin.sym} 1220 900 0 1 {name=l115 lab=vss}
T {output inverter, drives outbuf and divider} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M29 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1520 930 0 1 {name=l117 lab=out}
C {lab_pin.sym} 1480 900 0 0 {name=l118 lab=b2}
C {lab_pin.sym} 1520 900 0 1 {name=l119 lab=vdd}
T {3/6 drives 10 fF of divider and outbuf} 1440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M30 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l120 lab=dum}
C {lab_pin.sym} 1820 930 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l122 lab=a2}
C {lab_pin.sym} 1820 900 0 1 {name=l123 lab=vss}
T {dummy, loads a2 as M28 and M29 load b2} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=M31 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2120 930 0 1 {name=l125 lab=dum}
C {lab_pin.sym} 2080 900 0 0 {name=l126 lab=a2}
C {lab_pin.sym} 2120 900 0 1 {name=l127 lab=vdd}
T {dummy, matches M29} 2040 800 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw_vb m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 1 {name=l128 lab=vb}
C {lab_pin.sym} 0 1230 0 1 {name=l129 lab=vss}
T {wire vb, about 10 um} -60 1100 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=Cw_xa m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1170 0 1 {name=l130 lab=xa}
C {lab_pin.sym} 300 1230 0 1 {name=l131 lab=vss}
T {wire xa, about 8 um} 240 1100 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw_xb m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1170 0 1 {name=l132 lab=xb}
C {lab_pin.sym} 600 1230 0 1 {name=l133 lab=vss}
T {wire xb, about 8 um} 540 1100 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cw_ta m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1170 0 1 {name=l134 lab=ta}
C {lab_pin.sym} 900 1230 0 1 {name=l135 lab=vss}
T {wire ta, about 5 um} 840 1100 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw_tb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1170 0 1 {name=l136 lab=tb}
C {lab_pin.sym} 1200 1230 0 1 {name=l137 lab=vss}
T {wire tb, about 5 um} 1140 1100 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=Cw_a0 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1170 0 1 {name=l138 lab=a0}
C {lab_pin.sym} 1500 1230 0 1 {name=l139 lab=vss}
T {wire a0, about 10 um} 1440 1100 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=Cw_b0 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 1 {name=l140 lab=b0}
C {lab_pin.sym} 1800 1230 0 1 {name=l141 lab=vss}
T {wire b0, about 10 um} 1740 1100 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=Cw_a1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1170 0 1 {name=l142 lab=a1}
C {lab_pin.sym} 2100 1230 0 1 {name=l143 lab=vss}
T {wire a1, about 8 um} 2040 1100 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw_b1 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 1 {name=l144 lab=b1}
C {lab_pin.sym} 0 1530 0 1 {name=l145 lab=vss}
T {wire b1, about 8 um} -60 1400 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=Cw_a2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1470 0 1 {name=l146 lab=a2}
C {lab_pin.sym} 300 1530 0 1 {name=l147 lab=vss}
T {wire a2, about 8 um} 240 1400 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw_b2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1470 0 1 {name=l148 lab=b2}
C {lab_pin.sym} 600 1530 0 1 {name=l149 lab=vss}
T {wire b2, about 8 um} 540 1400 0 0 0.2 0.2 {}
C {capa.sym} 900 1500 0 0 {name=Cw_dum m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1470 0 1 {name=l150 lab=dum}
C {lab_pin.sym} 900 1530 0 1 {name=l151 lab=vss}
T {wire dum, about 5 um} 840 1400 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=Cw_out m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 1 {name=l152 lab=out}
C {lab_pin.sym} 1200 1530 0 1 {name=l153 lab=vss}
T {wire out, about 20 um} 1140 1400 0 0 0.2 0.2 {}
