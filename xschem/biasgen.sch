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
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MRP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=a}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=rt}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {replica pair device, gate at vdd so the whole tail current flows in one load} 170 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MTR L=0.5 W=38.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l5 lab=rt}
C {lab_pin.sym} 980 100 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 1020 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l8 lab=vss}
T {replica tail, 4 ring tail units, no band fingers because vbn sets a current density} 1070 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MLDR L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1920 130 0 1 {name=l11 lab=a}
C {lab_pin.sym} 1920 100 0 1 {name=l12 lab=vdd}
T {diode load, 4 load units, L=0.15 because pfet Vt rises to 0.9 V at L=0.3} 1970 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MLCR L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2780 100 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} 2820 130 0 1 {name=l15 lab=a}
C {lab_pin.sym} 2820 100 0 1 {name=l16 lab=vdd}
T {second load device on vctrl, equal to the diode} 2870 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MA1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l17 lab=as}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 120 350 0 1 {name=l19 lab=am}
C {lab_pin.sym} 120 320 0 1 {name=l20 lab=vdd}
T {amp input on vctrl, L=0.5 for gain} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MA2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l21 lab=as}
C {lab_pin.sym} 980 320 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1020 350 0 1 {name=l23 lab=ao}
C {lab_pin.sym} 1020 320 0 1 {name=l24 lab=vdd}
T {amp input on the replica output} 1070 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MAM1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l25 lab=am}
C {lab_pin.sym} 1880 320 0 0 {name=l26 lab=am}
C {lab_pin.sym} 1920 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1920 320 0 1 {name=l28 lab=vss}
T {mirror load, L=1 for gain} 1970 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MAM2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l29 lab=ao}
C {lab_pin.sym} 2780 320 0 0 {name=l30 lab=am}
C {lab_pin.sym} 2820 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 320 0 1 {name=l32 lab=vss}
T {mirror load, output side} 2870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MAT L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 540 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 120 570 0 1 {name=l35 lab=as}
C {lab_pin.sym} 120 540 0 1 {name=l36 lab=vdd}
T {amp tail, twice the bias diode} 170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 0 {name=MAD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 540 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=pb}
C {lab_pin.sym} 1020 540 0 1 {name=l40 lab=vdd}
T {amp bias diode} 1070 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=MAB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l41 lab=pb}
C {lab_pin.sym} 1880 540 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1920 570 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1920 540 0 1 {name=l44 lab=vss}
T {amp bias from vbn, so it follows the load current and never starves at the top} 1970 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=MO L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2780 540 0 0 {name=l46 lab=ao}
C {lab_pin.sym} 2820 570 0 1 {name=l47 lab=vbn}
C {lab_pin.sym} 2820 540 0 1 {name=l48 lab=vdd}
T {sources the vbn diode, wide so ao stays above 0.2 V at vctrl = 0.45 V} 2870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MD L=0.5 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 80 760 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 120 790 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 760 0 1 {name=l52 lab=vss}
T {vbn diode, a quarter tail unit, so vbn is free of the amp output range} 170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 760 0 0 {name=CC W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1000 790 0 1 {name=l54 lab=ao}
T {compensation, about 0.3 pF, makes ao the dominant pole; without it vbn rings by 130 mV} 1070 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 760 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1880 760 0 0 {name=l56 lab=a}
C {lab_pin.sym} 1920 790 0 1 {name=l57 lab=su}
C {lab_pin.sym} 1920 760 0 1 {name=l58 lab=vdd}
T {copy of the diode load, senses the replica current} 1970 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MSD L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l59 lab=su}
C {lab_pin.sym} 2780 760 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2820 790 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2820 760 0 1 {name=l62 lab=vss}
T {weak pull-down, a few uA, loses to MSS once the replica conducts} 2870 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 80 980 0 0 {name=l64 lab=su}
C {lab_pin.sym} 120 1010 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 120 980 0 1 {name=l66 lab=vdd}
T {injects into vbn while the replica carries no current} 170 940 0 0 0.2 0.2 {}
C {capa.sym} 1000 980 0 0 {name=Cw_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 950 0 1 {name=l67 lab=a}
C {lab_pin.sym} 1000 1010 0 1 {name=l68 lab=vss}
T {replica output, about 20 um} 1040 940 0 0 0.2 0.2 {}
C {capa.sym} 1900 980 0 0 {name=Cw_rt m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 950 0 1 {name=l69 lab=rt}
C {lab_pin.sym} 1900 1010 0 1 {name=l70 lab=vss}
T {tail node, about 10 um} 1940 940 0 0 0.2 0.2 {}
C {capa.sym} 2800 980 0 0 {name=Cw_as m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 950 0 1 {name=l71 lab=as}
C {lab_pin.sym} 2800 1010 0 1 {name=l72 lab=vss}
T {amp tail, about 10 um} 2840 940 0 0 0.2 0.2 {}
C {capa.sym} 100 1200 0 0 {name=Cw_am m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1170 0 1 {name=l73 lab=am}
C {lab_pin.sym} 100 1230 0 1 {name=l74 lab=vss}
T {mirror gate, about 10 um} 140 1160 0 0 0.2 0.2 {}
C {capa.sym} 1000 1200 0 0 {name=Cw_ao m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1170 0 1 {name=l75 lab=ao}
C {lab_pin.sym} 1000 1230 0 1 {name=l76 lab=vss}
T {amp output, about 10 um} 1040 1160 0 0 0.2 0.2 {}
C {capa.sym} 1900 1200 0 0 {name=Cw_pb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1170 0 1 {name=l77 lab=pb}
C {lab_pin.sym} 1900 1230 0 1 {name=l78 lab=vss}
T {amp bias, about 10 um} 1940 1160 0 0 0.2 0.2 {}
C {capa.sym} 2800 1200 0 0 {name=Cw_su m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1170 0 1 {name=l79 lab=su}
C {lab_pin.sym} 2800 1230 0 1 {name=l80 lab=vss}
T {start-up sense, about 10 um} 2840 1160 0 0 0.2 0.2 {}
C {capa.sym} 100 1420 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1390 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 100 1450 0 1 {name=l82 lab=vss}
T {bias line to vbuf and the pumps, about 100 um} 140 1380 0 0 0.2 0.2 {}
C {capa.sym} 1000 1420 0 0 {name=Cw_vctrl m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1390 0 1 {name=l83 lab=vctrl}
C {lab_pin.sym} 1000 1450 0 1 {name=l84 lab=vss}
T {control line, about 100 um} 1040 1380 0 0 0.2 0.2 {}
