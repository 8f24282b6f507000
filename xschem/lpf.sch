v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1_0 W=37.6 L=37.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=vdd}
T {C1 = 5 x 2.88 pF = 14.4 pF, sized with x for b of 0.011 to 0.025 over every N and band, to vdd so vdd - vctrl holds under supply ripple} 170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C1_1 W=37.6 L=37.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 1000 130 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C1_2 W=37.6 L=37.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 1900 130 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=C1_3 W=37.6 L=37.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 2800 130 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 100 0 0 {name=C1_4 W=37.6 L=37.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3700 70 0 1 {name=l201 lab=vctrl}
C {lab_pin.sym} 3700 130 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 540 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 120 570 0 1 {name=l19 lab=presetb}
C {lab_pin.sym} 120 540 0 1 {name=l20 lab=vdd}
T {preset inverter} 170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l21 lab=presetb}
C {lab_pin.sym} 980 540 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 1020 570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 540 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 540 0 0 {name=MTOP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1880 540 0 0 {name=l26 lab=presetb}
C {lab_pin.sym} 1920 570 0 1 {name=l27 lab=rtop}
C {lab_pin.sym} 1920 540 0 1 {name=l28 lab=vdd}
T {divider off unless preset is high} 1970 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 540 0 0 {name=MBOT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l29 lab=rbot}
C {lab_pin.sym} 2780 540 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 2820 570 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 540 0 1 {name=l32 lab=vss}
T {13 equal units of about 390 ohm. The tap at 6/13 vdd (0.80 V at tt under biasgen's load) sets the lock points of the bands that the search keeps at N = 28 high in their VCTRL windows, where the proportional path is strongest. Band 0's kick margin does not depend on the tap} 170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 760 0 0 {name=R2 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 730 0 1 {name=l36 lab=rd1}
C {lab_pin.sym} 1000 790 0 1 {name=l37 lab=rd2}
C {lab_pin.sym} 980 760 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 760 0 0 {name=R3 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 730 0 1 {name=l39 lab=rd2}
C {lab_pin.sym} 1900 790 0 1 {name=l40 lab=rd3}
C {lab_pin.sym} 1880 760 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 760 0 0 {name=R4 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 730 0 1 {name=l42 lab=rd3}
C {lab_pin.sym} 2800 790 0 1 {name=l43 lab=rd4}
C {lab_pin.sym} 2780 760 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 980 0 0 {name=R5 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 950 0 1 {name=l45 lab=rd4}
C {lab_pin.sym} 100 1010 0 1 {name=l46 lab=rd5}
C {lab_pin.sym} 80 980 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 980 0 0 {name=R6 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 950 0 1 {name=l48 lab=rd5}
C {lab_pin.sym} 1000 1010 0 1 {name=l49 lab=rd6}
C {lab_pin.sym} 980 980 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 980 0 0 {name=R7 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 950 0 1 {name=l51 lab=rd6}
C {lab_pin.sym} 1900 1010 0 1 {name=l52 lab=tap}
C {lab_pin.sym} 1880 980 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 980 0 0 {name=R8 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 950 0 1 {name=l54 lab=tap}
C {lab_pin.sym} 2800 1010 0 1 {name=l55 lab=rd8}
C {lab_pin.sym} 2780 980 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 1200 0 0 {name=R9 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1170 0 1 {name=l57 lab=rd8}
C {lab_pin.sym} 100 1230 0 1 {name=l58 lab=rd9}
C {lab_pin.sym} 80 1200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=R10 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l60 lab=rd9}
C {lab_pin.sym} 1000 1230 0 1 {name=l61 lab=rd10}
C {lab_pin.sym} 980 1200 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 1200 0 0 {name=R11 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1170 0 1 {name=l63 lab=rd10}
C {lab_pin.sym} 1900 1230 0 1 {name=l64 lab=rd11}
C {lab_pin.sym} 1880 1200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 1200 0 0 {name=R12 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1170 0 1 {name=l66 lab=rd11}
C {lab_pin.sym} 2800 1230 0 1 {name=l67 lab=rd12}
C {lab_pin.sym} 2780 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l69 lab=vctrl}
C {lab_pin.sym} 80 1420 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 120 1450 0 1 {name=l71 lab=tap}
C {lab_pin.sym} 120 1420 0 1 {name=l72 lab=vss}
T {preset switch, no dc current once C1 is charged} 170 1380 0 0 0.2 0.2 {}
C {capa.sym} 1000 1420 0 0 {name=Cw_vctrl m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1390 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 1000 1450 0 1 {name=l74 lab=vss}
T {to biasgen, vbuf and the pumps, about 150 um} 1040 1380 0 0 0.2 0.2 {}
C {capa.sym} 1900 1420 0 0 {name=Cw_presetb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1390 0 1 {name=l75 lab=presetb}
C {lab_pin.sym} 1900 1450 0 1 {name=l76 lab=vss}
T {inverter output, about 10 um} 1940 1380 0 0 0.2 0.2 {}
C {capa.sym} 2800 1420 0 0 {name=Cw_preset m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1390 0 1 {name=l77 lab=preset}
C {lab_pin.sym} 2800 1450 0 1 {name=l78 lab=vss}
T {from the sequencer, about 50 um} 2840 1380 0 0 0.2 0.2 {}
C {capa.sym} 100 1640 0 0 {name=Cw_tap m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1610 0 1 {name=l79 lab=tap}
C {lab_pin.sym} 100 1670 0 1 {name=l80 lab=vss}
T {divider tap, about 10 um} 140 1600 0 0 0.2 0.2 {}
C {capa.sym} 1000 1640 0 0 {name=Cw_rtop m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1610 0 1 {name=l81 lab=rtop}
C {lab_pin.sym} 1000 1670 0 1 {name=l82 lab=vss}
T {divider, about 10 um} 1040 1600 0 0 0.2 0.2 {}
C {capa.sym} 1900 1640 0 0 {name=Cw_rbot m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1610 0 1 {name=l83 lab=rbot}
C {lab_pin.sym} 1900 1670 0 1 {name=l84 lab=vss}
T {divider, about 10 um} 1940 1600 0 0 0.2 0.2 {}
C {capa.sym} 2800 1640 0 0 {name=Cw_rd1 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1610 0 1 {name=l85 lab=rd1}
C {lab_pin.sym} 2800 1670 0 1 {name=l86 lab=vss}
T {divider, about 5 um} 2840 1600 0 0 0.2 0.2 {}
C {capa.sym} 100 1860 0 0 {name=Cw_rd2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1830 0 1 {name=l87 lab=rd2}
C {lab_pin.sym} 100 1890 0 1 {name=l88 lab=vss}
T {divider, about 5 um} 140 1820 0 0 0.2 0.2 {}
C {capa.sym} 1000 1860 0 0 {name=Cw_rd3 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1830 0 1 {name=l89 lab=rd3}
C {lab_pin.sym} 1000 1890 0 1 {name=l90 lab=vss}
T {divider, about 5 um} 1040 1820 0 0 0.2 0.2 {}
C {capa.sym} 1900 1860 0 0 {name=Cw_rd4 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1830 0 1 {name=l91 lab=rd4}
C {lab_pin.sym} 1900 1890 0 1 {name=l92 lab=vss}
T {divider, about 5 um} 1940 1820 0 0 0.2 0.2 {}
C {capa.sym} 2800 1860 0 0 {name=Cw_rd5 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1830 0 1 {name=l93 lab=rd5}
C {lab_pin.sym} 2800 1890 0 1 {name=l94 lab=vss}
T {divider, about 5 um} 2840 1820 0 0 0.2 0.2 {}
C {capa.sym} 100 2080 0 0 {name=Cw_rd6 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2050 0 1 {name=l95 lab=rd6}
C {lab_pin.sym} 100 2110 0 1 {name=l96 lab=vss}
T {divider, about 5 um} 140 2040 0 0 0.2 0.2 {}
C {capa.sym} 1000 2080 0 0 {name=Cw_rd8 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2050 0 1 {name=l97 lab=rd8}
C {lab_pin.sym} 1000 2110 0 1 {name=l98 lab=vss}
T {divider, about 5 um} 1040 2040 0 0 0.2 0.2 {}
C {capa.sym} 1900 2080 0 0 {name=Cw_rd9 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2050 0 1 {name=l99 lab=rd9}
C {lab_pin.sym} 1900 2110 0 1 {name=l100 lab=vss}
T {divider, about 5 um} 1940 2040 0 0 0.2 0.2 {}
C {capa.sym} 2800 2080 0 0 {name=Cw_rd10 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2050 0 1 {name=l101 lab=rd10}
C {lab_pin.sym} 2800 2110 0 1 {name=l102 lab=vss}
T {divider, about 5 um} 2840 2040 0 0 0.2 0.2 {}
C {capa.sym} 100 2300 0 0 {name=Cw_rd11 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2270 0 1 {name=l103 lab=rd11}
C {lab_pin.sym} 100 2330 0 1 {name=l104 lab=vss}
T {divider, about 5 um} 140 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2520 0 0 {name=R13 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2490 0 1 {name=l105 lab=rtop}
C {lab_pin.sym} 1000 2550 0 1 {name=l106 lab=rd1}
C {lab_pin.sym} 980 2520 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 2520 0 0 {name=R14 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 2490 0 1 {name=l108 lab=rd12}
C {lab_pin.sym} 1900 2550 0 1 {name=l109 lab=rbot}
C {lab_pin.sym} 1880 2520 0 0 {name=l110 lab=vss}
C {capa.sym} 1000 2740 0 0 {name=Cw_rd12 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2710 0 1 {name=l113 lab=rd12}
C {lab_pin.sym} 1000 2770 0 1 {name=l114 lab=vss}
T {divider, about 5 um} 1040 2700 0 0 0.2 0.2 {}
