v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -320 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=band0}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=band1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=band2}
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MTNN0 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 1880 320 0 0 {name=l26 lab=band0}
C {lab_pin.sym} 1920 350 0 1 {name=l27 lab=vbn0}
C {lab_pin.sym} 1920 320 0 1 {name=l28 lab=vss}
T {vbn finger switch, 6.72 um because its channel noise on the finger gate puts 3.1 nV/rtHz on VBP here and 6.3 at 1.68 um (ss, band 7)} 1970 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 320 0 0 {name=MTPN0 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MTNN1 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 980 540 0 0 {name=l38 lab=band1}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=vbn1}
C {lab_pin.sym} 1020 540 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 540 0 0 {name=MTPN1 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l41 lab=vbn1}
C {lab_pin.sym} 1880 540 0 0 {name=l42 lab=bandb1}
C {lab_pin.sym} 1920 570 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 1920 540 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 540 0 0 {name=MOFN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l45 lab=vbn1}
C {lab_pin.sym} 2780 540 0 0 {name=l46 lab=bandb1}
C {lab_pin.sym} 2820 570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2820 540 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MTNN2 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 80 760 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 120 790 0 1 {name=l51 lab=vbn2}
C {lab_pin.sym} 120 760 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=MTPN2 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l53 lab=vbn2}
C {lab_pin.sym} 980 760 0 0 {name=l54 lab=bandb2}
C {lab_pin.sym} 1020 790 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 1020 760 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 760 0 0 {name=MOFN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l57 lab=vbn2}
C {lab_pin.sym} 1880 760 0 0 {name=l58 lab=bandb2}
C {lab_pin.sym} 1920 790 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1920 760 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MBP L=0.5 W=16.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 2780 760 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2820 790 0 1 {name=l63 lab=bt}
C {lab_pin.sym} 2820 760 0 1 {name=l64 lab=vss}
T {replica pair device, gate at vdd, 10 um a unit like the biasgen replica} 2870 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=MTB L=0.5 W=15.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l65 lab=bt}
C {lab_pin.sym} 80 980 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 120 1010 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 980 0 1 {name=l68 lab=vss}
T {tail, 1.65 units, 0.66 of the ring base: its 1/gm sets the kick y ID R, and 0.66 keeps a at the tops of the windows under the bandwidth row} 170 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 980 0 0 {name=MTB0 L=0.5 W=4.752 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l69 lab=bt}
C {lab_pin.sym} 980 980 0 0 {name=l70 lab=vbn0}
C {lab_pin.sym} 1020 1010 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 980 0 1 {name=l72 lab=vss}
T {tail finger, 0.66 of the ring's 0.75 unit} 1070 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=MTB1 L=0.5 W=9.504 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l73 lab=bt}
C {lab_pin.sym} 1880 980 0 0 {name=l74 lab=vbn1}
C {lab_pin.sym} 1920 1010 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1920 980 0 1 {name=l76 lab=vss}
T {tail finger, 0.66 of 1.5 units} 1970 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 980 0 0 {name=MTB2 L=0.5 W=19.008 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l77 lab=bt}
C {lab_pin.sym} 2780 980 0 0 {name=l78 lab=vbn2}
C {lab_pin.sym} 2820 1010 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2820 980 0 1 {name=l80 lab=vss}
T {tail finger, 0.66 of 3 units} 2870 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MLDB L=0.15 W=3.96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 120 1230 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 120 1200 0 1 {name=l84 lab=vdd}
T {diode load, 1.65 units, L=0.15 because pfet Vt rises to 0.9 V at L=0.3; two fingers, since one 3.6 um finger left VBP 15 mV off VCTRL at ff in band 0} 170 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MLCB L=0.15 W=3.96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1020 1230 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 1020 1200 0 1 {name=l88 lab=vdd}
T {second load device, equal to the diode} 1070 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MLDB0 L=0.15 W=1.188 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1880 1200 0 0 {name=l90 lab=gb_0}
C {lab_pin.sym} 1920 1230 0 1 {name=l91 lab=vbp}
C {lab_pin.sym} 1920 1200 0 1 {name=l92 lab=vdd}
T {diode finger, 0.66 of 0.75 unit} 1970 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MTNDB0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 2780 1200 0 0 {name=l94 lab=band0}
C {lab_pin.sym} 2820 1230 0 1 {name=l95 lab=gb_0}
C {lab_pin.sym} 2820 1200 0 1 {name=l96 lab=vss}
T {joins the finger gate to its drain, width scales with the finger for 20 ps RC} 2870 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MTPDB0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l97 lab=gb_0}
C {lab_pin.sym} 80 1420 0 0 {name=l98 lab=bandb0}
C {lab_pin.sym} 120 1450 0 1 {name=l99 lab=vbp}
C {lab_pin.sym} 120 1420 0 1 {name=l100 lab=vdd}
T {pmos half, passes the upper part of the swing} 170 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1420 0 0 {name=MUDB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1390 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 980 1420 0 0 {name=l102 lab=band0}
C {lab_pin.sym} 1020 1450 0 1 {name=l103 lab=gb_0}
C {lab_pin.sym} 1020 1420 0 1 {name=l104 lab=vdd}
T {parks an off diode finger at vdd} 1070 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1420 0 0 {name=MLCB0 L=0.15 W=1.188 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1390 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1880 1420 0 0 {name=l106 lab=gb_0}
C {lab_pin.sym} 1920 1450 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 1920 1420 0 1 {name=l108 lab=vdd}
T {second diode finger, 0.66 of 0.75 unit} 1970 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1420 0 0 {name=MLDB1 L=0.15 W=2.376 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1390 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2780 1420 0 0 {name=l110 lab=gb_1}
C {lab_pin.sym} 2820 1450 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 2820 1420 0 1 {name=l112 lab=vdd}
T {diode finger, 0.66 of 1.5 units} 2870 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=MTNDB1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 80 1640 0 0 {name=l114 lab=band1}
C {lab_pin.sym} 120 1670 0 1 {name=l115 lab=gb_1}
C {lab_pin.sym} 120 1640 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1640 0 0 {name=MTPDB1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 1 {name=l117 lab=gb_1}
C {lab_pin.sym} 980 1640 0 0 {name=l118 lab=bandb1}
C {lab_pin.sym} 1020 1670 0 1 {name=l119 lab=vbp}
C {lab_pin.sym} 1020 1640 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1640 0 0 {name=MUDB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1610 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1880 1640 0 0 {name=l122 lab=band1}
C {lab_pin.sym} 1920 1670 0 1 {name=l123 lab=gb_1}
C {lab_pin.sym} 1920 1640 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1640 0 0 {name=MLCB1 L=0.15 W=2.376 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1610 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2780 1640 0 0 {name=l126 lab=gb_1}
C {lab_pin.sym} 2820 1670 0 1 {name=l127 lab=vbp}
C {lab_pin.sym} 2820 1640 0 1 {name=l128 lab=vdd}
T {second diode finger, 0.66 of 1.5 units} 2870 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MLDB2 L=0.15 W=4.752 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1830 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 80 1860 0 0 {name=l130 lab=gb_2}
C {lab_pin.sym} 120 1890 0 1 {name=l131 lab=vbp}
C {lab_pin.sym} 120 1860 0 1 {name=l132 lab=vdd}
T {diode finger, 0.66 of 3 units} 170 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1860 0 0 {name=MTNDB2 L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l133 lab=vbp}
C {lab_pin.sym} 980 1860 0 0 {name=l134 lab=band2}
C {lab_pin.sym} 1020 1890 0 1 {name=l135 lab=gb_2}
C {lab_pin.sym} 1020 1860 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1860 0 0 {name=MTPDB2 L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l137 lab=gb_2}
C {lab_pin.sym} 1880 1860 0 0 {name=l138 lab=bandb2}
C {lab_pin.sym} 1920 1890 0 1 {name=l139 lab=vbp}
C {lab_pin.sym} 1920 1860 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1860 0 0 {name=MUDB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2780 1860 0 0 {name=l142 lab=band2}
C {lab_pin.sym} 2820 1890 0 1 {name=l143 lab=gb_2}
C {lab_pin.sym} 2820 1860 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=MLCB2 L=0.15 W=4.752 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 80 2080 0 0 {name=l146 lab=gb_2}
C {lab_pin.sym} 120 2110 0 1 {name=l147 lab=vbp}
C {lab_pin.sym} 120 2080 0 1 {name=l148 lab=vdd}
T {second diode finger, 0.66 of 3 units} 170 2040 0 0 0.2 0.2 {}
T {vctrl is not used inside vbuf. vbp equals vctrl because vbn sets the current of the biasgen replica here too} 960 2040 0 0 0.2 0.2 {}
C {capa.sym} 1900 2080 0 0 {name=Cw_vbp m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2050 0 1 {name=l149 lab=vbp}
C {lab_pin.sym} 1900 2110 0 1 {name=l150 lab=vss}
T {output to the ring, about 150 um} 1940 2040 0 0 0.2 0.2 {}
C {capa.sym} 2800 2080 0 0 {name=Cw_bt m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2050 0 1 {name=l151 lab=bt}
C {lab_pin.sym} 2800 2110 0 1 {name=l152 lab=vss}
T {tail node, about 10 um} 2840 2040 0 0 0.2 0.2 {}
C {capa.sym} 100 2300 0 0 {name=Cw_vbn0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2270 0 1 {name=l153 lab=vbn0}
C {lab_pin.sym} 100 2330 0 1 {name=l154 lab=vss}
T {finger gate, about 20 um} 140 2260 0 0 0.2 0.2 {}
C {capa.sym} 1000 2300 0 0 {name=Cw_vbn1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2270 0 1 {name=l155 lab=vbn1}
C {lab_pin.sym} 1000 2330 0 1 {name=l156 lab=vss}
T {finger gate, about 20 um} 1040 2260 0 0 0.2 0.2 {}
C {capa.sym} 1900 2300 0 0 {name=Cw_vbn2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2270 0 1 {name=l157 lab=vbn2}
C {lab_pin.sym} 1900 2330 0 1 {name=l158 lab=vss}
T {finger gate, about 20 um} 1940 2260 0 0 0.2 0.2 {}
C {capa.sym} 2800 2300 0 0 {name=Cw_gb_0 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2270 0 1 {name=l159 lab=gb_0}
C {lab_pin.sym} 2800 2330 0 1 {name=l160 lab=vss}
T {diode finger gate, about 5 um} 2840 2260 0 0 0.2 0.2 {}
C {capa.sym} 100 2520 0 0 {name=Cw_gb_1 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2490 0 1 {name=l161 lab=gb_1}
C {lab_pin.sym} 100 2550 0 1 {name=l162 lab=vss}
T {diode finger gate, about 5 um} 140 2480 0 0 0.2 0.2 {}
C {capa.sym} 1000 2520 0 0 {name=Cw_gb_2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2490 0 1 {name=l163 lab=gb_2}
C {lab_pin.sym} 1000 2550 0 1 {name=l164 lab=vss}
T {diode finger gate, about 5 um} 1040 2480 0 0 0.2 0.2 {}
C {capa.sym} 1900 2520 0 0 {name=Cw_vbn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2490 0 1 {name=l165 lab=vbn}
C {lab_pin.sym} 1900 2550 0 1 {name=l166 lab=vss}
T {bias line, about 50 um} 1940 2480 0 0 0.2 0.2 {}
C {capa.sym} 2800 2520 0 0 {name=Cw_band0 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2490 0 1 {name=l167 lab=band0}
C {lab_pin.sym} 2800 2550 0 1 {name=l168 lab=vss}
T {band line, about 30 um} 2840 2480 0 0 0.2 0.2 {}
C {capa.sym} 100 2740 0 0 {name=Cw_bandb0 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2710 0 1 {name=l169 lab=bandb0}
C {lab_pin.sym} 100 2770 0 1 {name=l170 lab=vss}
T {band line, about 30 um} 140 2700 0 0 0.2 0.2 {}
C {capa.sym} 1000 2740 0 0 {name=Cw_band1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2710 0 1 {name=l171 lab=band1}
C {lab_pin.sym} 1000 2770 0 1 {name=l172 lab=vss}
T {band line, about 30 um} 1040 2700 0 0 0.2 0.2 {}
C {capa.sym} 1900 2740 0 0 {name=Cw_bandb1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2710 0 1 {name=l173 lab=bandb1}
C {lab_pin.sym} 1900 2770 0 1 {name=l174 lab=vss}
T {band line, about 30 um} 1940 2700 0 0 0.2 0.2 {}
C {capa.sym} 2800 2740 0 0 {name=Cw_band2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 2710 0 1 {name=l175 lab=band2}
C {lab_pin.sym} 2800 2770 0 1 {name=l176 lab=vss}
T {band line, about 30 um} 2840 2700 0 0 0.2 0.2 {}
C {capa.sym} 100 2960 0 0 {name=Cw_bandb2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2930 0 1 {name=l177 lab=bandb2}
C {lab_pin.sym} 100 2990 0 1 {name=l178 lab=vss}
T {band line, about 30 um} 140 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MBP0 L=0.5 W=4.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 1 {name=l950 lab=vbp}
C {lab_pin.sym} 980 3200 0 0 {name=l951 lab=band0}
C {lab_pin.sym} 1020 3230 0 1 {name=l952 lab=bt}
C {lab_pin.sym} 1020 3200 0 1 {name=l953 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3200 0 0 {name=MBP1 L=0.5 W=9.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3170 0 1 {name=l954 lab=vbp}
C {lab_pin.sym} 1880 3200 0 0 {name=l955 lab=band1}
C {lab_pin.sym} 1920 3230 0 1 {name=l956 lab=bt}
C {lab_pin.sym} 1920 3200 0 1 {name=l957 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3200 0 0 {name=MBP2 L=0.5 W=19.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3170 0 1 {name=l958 lab=vbp}
C {lab_pin.sym} 2780 3200 0 0 {name=l959 lab=band2}
C {lab_pin.sym} 2820 3230 0 1 {name=l960 lab=bt}
C {lab_pin.sym} 2820 3200 0 1 {name=l961 lab=vss}
T {pair finger on its band bit, so the pair keeps 10 um a unit and vbp tracks vctrl in every band} 1070 3160 0 0 0.2 0.2 {}
