v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=duty_lo}
C {opin.sym} -400 -300 0 0 {name=p6 lab=duty_hi}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=avg1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {averager, 40 kohm with C1 for a 20 ns pole} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=avg1}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=vss}
T {averager, about 0.5 pF} 240 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l6 lab=avg1}
C {lab_pin.sym} 600 30 0 1 {name=l7 lab=avg}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {second pole, ripple under 0.1% of vdd at 400 MHz} 540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=avg}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=vss}
T {about 0.25 pF, the comparator gates add about as much} 840 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
T {enable inverter} 1140 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l16 lab=enb}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1520 0 0 1 {name=l18 lab=vdd}
T {enable inverter, p/n of 2} 1440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l20 lab=ltop}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdd}
T {ladder switch, well under 0.1% of the 170 kohm ladder} 1740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=lbot}
C {lab_pin.sym} 2120 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l25 lab=en}
C {lab_pin.sym} 2120 0 0 1 {name=l26 lab=vss}
T {ladder switch, about the on resistance of M3} 2040 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R10 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l27 lab=l1}
C {lab_pin.sym} 0 330 0 1 {name=l28 lab=lbot}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=vss}
T {ladder unit, 49 um2 so each tap stays within 0.03% of vdd} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R11 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l30 lab=l2}
C {lab_pin.sym} 300 330 0 1 {name=l31 lab=l1}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R12 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l33 lab=l3}
C {lab_pin.sym} 600 330 0 1 {name=l34 lab=l2}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R13 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l36 lab=l4}
C {lab_pin.sym} 900 330 0 1 {name=l37 lab=l3}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R14 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l39 lab=l5}
C {lab_pin.sym} 1200 330 0 1 {name=l40 lab=l4}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R15 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 1 {name=l42 lab=l6}
C {lab_pin.sym} 1500 330 0 1 {name=l43 lab=l5}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R16 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 270 0 1 {name=l45 lab=l7}
C {lab_pin.sym} 1800 330 0 1 {name=l46 lab=l6}
C {lab_pin.sym} 1780 300 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=R17 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 270 0 1 {name=l48 lab=l8}
C {lab_pin.sym} 2100 330 0 1 {name=l49 lab=l7}
C {lab_pin.sym} 2080 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R18 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l51 lab=tap_lo}
C {lab_pin.sym} 0 630 0 1 {name=l52 lab=l8}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R19 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 1 {name=l54 lab=l10}
C {lab_pin.sym} 300 630 0 1 {name=l55 lab=tap_lo}
C {lab_pin.sym} 280 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R20 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l57 lab=tap_hi}
C {lab_pin.sym} 600 630 0 1 {name=l58 lab=l10}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R21 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 1 {name=l60 lab=l12}
C {lab_pin.sym} 900 630 0 1 {name=l61 lab=tap_hi}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R22 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l63 lab=l13}
C {lab_pin.sym} 1200 630 0 1 {name=l64 lab=l12}
C {lab_pin.sym} 1180 600 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R23 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 1 {name=l66 lab=l14}
C {lab_pin.sym} 1500 630 0 1 {name=l67 lab=l13}
C {lab_pin.sym} 1480 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R24 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l69 lab=l15}
C {lab_pin.sym} 1800 630 0 1 {name=l70 lab=l14}
C {lab_pin.sym} 1780 600 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=R25 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 1 {name=l72 lab=l16}
C {lab_pin.sym} 2100 630 0 1 {name=l73 lab=l15}
C {lab_pin.sym} 2080 600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R26 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l75 lab=l17}
C {lab_pin.sym} 0 930 0 1 {name=l76 lab=l16}
C {lab_pin.sym} -20 900 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R27 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 1 {name=l78 lab=l18}
C {lab_pin.sym} 300 930 0 1 {name=l79 lab=l17}
C {lab_pin.sym} 280 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R28 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 1 {name=l81 lab=l19}
C {lab_pin.sym} 600 930 0 1 {name=l82 lab=l18}
C {lab_pin.sym} 580 900 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=R29 W=1.41 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 1 {name=l84 lab=ltop}
C {lab_pin.sym} 900 930 0 1 {name=l85 lab=l19}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l88 lab=bsw}
C {lab_pin.sym} 1180 900 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1220 900 0 1 {name=l90 lab=vdd}
T {bias switch} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 900 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 870 0 1 {name=l91 lab=bsw}
C {lab_pin.sym} 1500 930 0 1 {name=l92 lab=nbias}
C {lab_pin.sym} 1480 900 0 0 {name=l93 lab=vss}
T {bias, about 9 uA into M6} 1440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l94 lab=nbias}
C {lab_pin.sym} 1820 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l96 lab=nbias}
C {lab_pin.sym} 1820 900 0 1 {name=l97 lab=vss}
T {bias diode, same size as the tails} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l98 lab=nbias}
C {lab_pin.sym} 2120 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2080 900 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 2120 900 0 1 {name=l101 lab=vss}
T {holds the tails off while en is low} 2040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M30 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l102 lab=lo_mir}
C {lab_pin.sym} 20 1230 0 1 {name=l103 lab=lo_tail}
C {lab_pin.sym} -20 1200 0 0 {name=l104 lab=tap_lo}
C {lab_pin.sym} 20 1200 0 1 {name=l105 lab=vss}
T {input pair 32 um2, offset under 1.8 mV rms} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M31 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l106 lab=lo_raw}
C {lab_pin.sym} 320 1230 0 1 {name=l107 lab=lo_tail}
C {lab_pin.sym} 280 1200 0 0 {name=l108 lab=avg}
C {lab_pin.sym} 320 1200 0 1 {name=l109 lab=vss}
T {matches the other input} 240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M32 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l111 lab=lo_mir}
C {lab_pin.sym} 580 1200 0 0 {name=l112 lab=lo_mir}
C {lab_pin.sym} 620 1200 0 1 {name=l113 lab=vdd}
T {mirror load 16/2, puts the diode near 0.75 V} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M33 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l115 lab=lo_raw}
C {lab_pin.sym} 880 1200 0 0 {name=l116 lab=lo_mir}
C {lab_pin.sym} 920 1200 0 1 {name=l117 lab=vdd}
T {mirror output, matches the diode} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M34 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l118 lab=lo_tail}
C {lab_pin.sym} 1220 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 1220 1200 0 1 {name=l121 lab=vss}
T {tail, 1:1 with M6, L=1 keeps it saturated at 0.2 V} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M35 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l122 lab=lo_rawb}
C {lab_pin.sym} 1520 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l124 lab=lo_raw}
C {lab_pin.sym} 1520 1200 0 1 {name=l125 lab=vss}
T {n-heavy, trips near the balanced level of raw} 1440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M36 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l127 lab=lo_rawb}
C {lab_pin.sym} 1780 1200 0 0 {name=l128 lab=lo_raw}
C {lab_pin.sym} 1820 1200 0 1 {name=l129 lab=vdd}
T {weak pull-up, see the n side} 1740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l130 lab=duty_lo}
C {lab_pin.sym} 2120 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2080 1200 0 0 {name=l132 lab=lo_rawb}
C {lab_pin.sym} 2120 1200 0 1 {name=l133 lab=vss}
T {nor with enb, flag low while en is low} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l134 lab=duty_lo}
C {lab_pin.sym} 20 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 20 1500 0 1 {name=l137 lab=vss}
T {nor, enable leg} -60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=M39 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 320 1530 0 1 {name=l139 lab=lo_nor}
C {lab_pin.sym} 280 1500 0 0 {name=l140 lab=lo_rawb}
C {lab_pin.sym} 320 1500 0 1 {name=l141 lab=vdd}
T {series pull-up, twice as wide} 240 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l142 lab=lo_nor}
C {lab_pin.sym} 620 1530 0 1 {name=l143 lab=duty_lo}
C {lab_pin.sym} 580 1500 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 620 1500 0 1 {name=l145 lab=vdd}
T {series pull-up, enable leg} 540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M50 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l146 lab=hi_mir}
C {lab_pin.sym} 920 1530 0 1 {name=l147 lab=hi_tail}
C {lab_pin.sym} 880 1500 0 0 {name=l148 lab=avg}
C {lab_pin.sym} 920 1500 0 1 {name=l149 lab=vss}
T {as M30} 840 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M51 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l150 lab=hi_raw}
C {lab_pin.sym} 1220 1530 0 1 {name=l151 lab=hi_tail}
C {lab_pin.sym} 1180 1500 0 0 {name=l152 lab=tap_hi}
C {lab_pin.sym} 1220 1500 0 1 {name=l153 lab=vss}
T {matches the other input} 1140 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=M52 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1520 1530 0 1 {name=l155 lab=hi_mir}
C {lab_pin.sym} 1480 1500 0 0 {name=l156 lab=hi_mir}
C {lab_pin.sym} 1520 1500 0 1 {name=l157 lab=vdd}
T {mirror load 16/2, puts the diode near 0.75 V} 1440 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=M53 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1820 1530 0 1 {name=l159 lab=hi_raw}
C {lab_pin.sym} 1780 1500 0 0 {name=l160 lab=hi_mir}
C {lab_pin.sym} 1820 1500 0 1 {name=l161 lab=vdd}
T {mirror output, matches the diode} 1740 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M54 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l162 lab=hi_tail}
C {lab_pin.sym} 2120 1530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2080 1500 0 0 {name=l164 lab=nbias}
C {lab_pin.sym} 2120 1500 0 1 {name=l165 lab=vss}
T {tail, 1:1 with M6, L=1 keeps it saturated at 0.2 V} 2040 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M55 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l166 lab=hi_rawb}
C {lab_pin.sym} 20 1830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l168 lab=hi_raw}
C {lab_pin.sym} 20 1800 0 1 {name=l169 lab=vss}
T {n-heavy, trips near the balanced level of raw} -60 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=M56 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 320 1830 0 1 {name=l171 lab=hi_rawb}
C {lab_pin.sym} 280 1800 0 0 {name=l172 lab=hi_raw}
C {lab_pin.sym} 320 1800 0 1 {name=l173 lab=vdd}
T {weak pull-up, see the n side} 240 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l174 lab=duty_hi}
C {lab_pin.sym} 620 1830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l176 lab=hi_rawb}
C {lab_pin.sym} 620 1800 0 1 {name=l177 lab=vss}
T {nor with enb, flag low while en is low} 540 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l178 lab=duty_hi}
C {lab_pin.sym} 920 1830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 880 1800 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 920 1800 0 1 {name=l181 lab=vss}
T {nor, enable leg} 840 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M59 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1220 1830 0 1 {name=l183 lab=hi_nor}
C {lab_pin.sym} 1180 1800 0 0 {name=l184 lab=hi_rawb}
C {lab_pin.sym} 1220 1800 0 1 {name=l185 lab=vdd}
T {series pull-up, twice as wide} 1140 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=M60 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l186 lab=hi_nor}
C {lab_pin.sym} 1520 1830 0 1 {name=l187 lab=duty_hi}
C {lab_pin.sym} 1480 1800 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 1520 1800 0 1 {name=l189 lab=vdd}
T {series pull-up, enable leg} 1440 1700 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=Cw_avg1 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1770 0 1 {name=l190 lab=avg1}
C {lab_pin.sym} 1800 1830 0 1 {name=l191 lab=vss}
T {wire avg1, about 20 um} 1740 1700 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=Cw_avg m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1770 0 1 {name=l192 lab=avg}
C {lab_pin.sym} 2100 1830 0 1 {name=l193 lab=vss}
T {wire avg, about 40 um} 2040 1700 0 0 0.2 0.2 {}
C {capa.sym} 0 2100 0 0 {name=Cw_enb m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2070 0 1 {name=l194 lab=enb}
C {lab_pin.sym} 0 2130 0 1 {name=l195 lab=vss}
T {wire enb, about 30 um} -60 2000 0 0 0.2 0.2 {}
C {capa.sym} 300 2100 0 0 {name=Cw_tap_lo m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2070 0 1 {name=l196 lab=tap_lo}
C {lab_pin.sym} 300 2130 0 1 {name=l197 lab=vss}
T {wire tap_lo, about 30 um} 240 2000 0 0 0.2 0.2 {}
C {capa.sym} 600 2100 0 0 {name=Cw_tap_hi m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2070 0 1 {name=l198 lab=tap_hi}
C {lab_pin.sym} 600 2130 0 1 {name=l199 lab=vss}
T {wire tap_hi, about 30 um} 540 2000 0 0 0.2 0.2 {}
C {capa.sym} 900 2100 0 0 {name=Cw_nbias m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2070 0 1 {name=l200 lab=nbias}
C {lab_pin.sym} 900 2130 0 1 {name=l201 lab=vss}
T {wire nbias, about 30 um} 840 2000 0 0 0.2 0.2 {}
C {capa.sym} 1200 2100 0 0 {name=Cw_lo_tail m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2070 0 1 {name=l202 lab=lo_tail}
C {lab_pin.sym} 1200 2130 0 1 {name=l203 lab=vss}
T {wire lo_tail, about 5 um} 1140 2000 0 0 0.2 0.2 {}
C {capa.sym} 1500 2100 0 0 {name=Cw_hi_tail m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2070 0 1 {name=l204 lab=hi_tail}
C {lab_pin.sym} 1500 2130 0 1 {name=l205 lab=vss}
T {wire hi_tail, about 5 um} 1440 2000 0 0 0.2 0.2 {}
C {capa.sym} 1800 2100 0 0 {name=Cw_lo_mir m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2070 0 1 {name=l206 lab=lo_mir}
C {lab_pin.sym} 1800 2130 0 1 {name=l207 lab=vss}
T {wire lo_mir, about 5 um} 1740 2000 0 0 0.2 0.2 {}
C {capa.sym} 2100 2100 0 0 {name=Cw_hi_mir m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 2070 0 1 {name=l208 lab=hi_mir}
C {lab_pin.sym} 2100 2130 0 1 {name=l209 lab=vss}
T {wire hi_mir, about 5 um} 2040 2000 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw_lo_raw m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 1 {name=l210 lab=lo_raw}
C {lab_pin.sym} 0 2430 0 1 {name=l211 lab=vss}
T {wire lo_raw, about 10 um} -60 2300 0 0 0.2 0.2 {}
C {capa.sym} 300 2400 0 0 {name=Cw_hi_raw m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2370 0 1 {name=l212 lab=hi_raw}
C {lab_pin.sym} 300 2430 0 1 {name=l213 lab=vss}
T {wire hi_raw, about 10 um} 240 2300 0 0 0.2 0.2 {}
C {capa.sym} 600 2400 0 0 {name=Cw_lo_rawb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2370 0 1 {name=l214 lab=lo_rawb}
C {lab_pin.sym} 600 2430 0 1 {name=l215 lab=vss}
T {wire lo_rawb, about 5 um} 540 2300 0 0 0.2 0.2 {}
C {capa.sym} 900 2400 0 0 {name=Cw_hi_rawb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 2370 0 1 {name=l216 lab=hi_rawb}
C {lab_pin.sym} 900 2430 0 1 {name=l217 lab=vss}
T {wire hi_rawb, about 5 um} 840 2300 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=Cw_duty_lo m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 2370 0 1 {name=l218 lab=duty_lo}
C {lab_pin.sym} 1200 2430 0 1 {name=l219 lab=vss}
T {wire duty_lo, about 20 um} 1140 2300 0 0 0.2 0.2 {}
C {capa.sym} 1500 2400 0 0 {name=Cw_duty_hi m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 2370 0 1 {name=l220 lab=duty_hi}
C {lab_pin.sym} 1500 2430 0 1 {name=l221 lab=vss}
T {wire duty_hi, about 20 um} 1440 2300 0 0 0.2 0.2 {}
