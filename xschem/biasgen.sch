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
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 120 350 0 1 {name=l19 lab=ao}
C {lab_pin.sym} 120 320 0 1 {name=l20 lab=vdd}
T {input on vctrl, no tail, L=0.15 so it conducts at VSG = 0.75 V; a tenth of the replica load} 170 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1020 350 0 1 {name=l23 lab=am}
C {lab_pin.sym} 1020 320 0 1 {name=l24 lab=vdd}
T {input on the replica output, equal to MA1, feeds the mirror diode} 1070 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MAM1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 1 {name=l25 lab=am}
C {lab_pin.sym} 1880 320 0 0 {name=l26 lab=am}
C {lab_pin.sym} 1920 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1920 320 0 1 {name=l28 lab=vss}
T {mirror diode, wide so am stays below vctrl + Vt at vctrl = 0.45 V} 1970 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MAM2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l29 lab=ao}
C {lab_pin.sym} 2780 320 0 0 {name=l30 lab=am}
C {lab_pin.sym} 2820 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 320 0 1 {name=l32 lab=vss}
T {mirror output, equal to MAM1} 2870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MN3 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l33 lab=d3}
C {lab_pin.sym} 80 540 0 0 {name=l34 lab=am}
C {lab_pin.sym} 120 570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 540 0 1 {name=l36 lab=vss}
T {second stage on am, twice the mirror's width so the Miller zero sits above the crossover} 170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MN4 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 1 {name=l37 lab=out2}
C {lab_pin.sym} 980 540 0 0 {name=l38 lab=ao}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 540 0 1 {name=l40 lab=vss}
T {second stage on ao, equal to MN3, so ao = am when the stage balances} 1070 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 540 0 0 {name=MP3 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1880 540 0 0 {name=l42 lab=d3}
C {lab_pin.sym} 1920 570 0 1 {name=l43 lab=d3}
C {lab_pin.sym} 1920 540 0 1 {name=l44 lab=vdd}
T {second stage mirror diode, L=1 for output resistance} 1970 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 540 0 0 {name=MP4 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2780 540 0 0 {name=l46 lab=d3}
C {lab_pin.sym} 2820 570 0 1 {name=l47 lab=out2}
C {lab_pin.sym} 2820 540 0 1 {name=l48 lab=vdd}
T {second stage mirror output} 2870 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MO L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 80 760 0 0 {name=l50 lab=out2}
C {lab_pin.sym} 120 790 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 120 760 0 1 {name=l52 lab=vdd}
T {output device, wide so out2 sits between vctrl and vbn and MO stays saturated} 170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MD L=0.5 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 980 760 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1020 790 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 760 0 1 {name=l56 lab=vss}
T {vbn diode, an eighth of the replica tail, sets the vbn pole near 300 MHz} 1070 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 760 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1880 760 0 0 {name=l58 lab=vctrl}
C {lab_pin.sym} 1920 790 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 1920 760 0 1 {name=l60 lab=vdd}
T {sense load, a copy of the replica load at 1/46 of its width} 1970 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MSN L=0.5 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 2780 760 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 2820 790 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2820 760 0 1 {name=l64 lab=vss}
T {sense, ring tail type and length at 1/11 of the replica tail, so it wins at a quarter of the operating current} 2870 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 980 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 80 980 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 120 1010 0 1 {name=l67 lab=rel}
C {lab_pin.sym} 120 980 0 1 {name=l68 lab=vdd}
T {sets the latch once the sense falls} 170 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 980 0 0 {name=MLP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 980 0 0 {name=l70 lab=rel}
C {lab_pin.sym} 1020 1010 0 1 {name=l71 lab=relb}
C {lab_pin.sym} 1020 980 0 1 {name=l72 lab=vdd}
T {latch inverter} 1070 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 980 0 0 {name=MLN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l73 lab=relb}
C {lab_pin.sym} 1880 980 0 0 {name=l74 lab=rel}
C {lab_pin.sym} 1920 1010 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1920 980 0 1 {name=l76 lab=vss}
T {latch inverter} 1970 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=MKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2780 980 0 0 {name=l78 lab=relb}
C {lab_pin.sym} 2820 1010 0 1 {name=l79 lab=rel}
C {lab_pin.sym} 2820 980 0 1 {name=l80 lab=vdd}
T {latch keeper} 2870 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MKN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l81 lab=rel}
C {lab_pin.sym} 80 1200 0 0 {name=l82 lab=relb}
C {lab_pin.sym} 120 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 1200 0 1 {name=l84 lab=vss}
T {weak keeper pull-down, loses to MSS} 170 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l86 lab=rel}
C {lab_pin.sym} 1020 1230 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1020 1200 0 1 {name=l88 lab=vdd}
T {injects into vbn until the latch is set} 1070 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1420 0 0 {name=CC W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 1390 0 1 {name=l89 lab=out2}
C {lab_pin.sym} 100 1450 0 1 {name=l90 lab=ao}
T {Miller capacitor, about 3.2 pF, splits the ao and out2 poles} 170 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1420 0 0 {name=CR W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 1 {name=l91 lab=rel}
C {lab_pin.sym} 1000 1450 0 1 {name=l92 lab=vss}
T {holds rel low while vdd ramps, so the kick starts on} 1070 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1420 0 0 {name=CRB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1900 1450 0 1 {name=l94 lab=relb}
T {lifts relb with vdd, same purpose} 1970 1380 0 0 0.2 0.2 {}
C {capa.sym} 100 1640 0 0 {name=Cw_a m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1610 0 1 {name=l95 lab=a}
C {lab_pin.sym} 100 1670 0 1 {name=l96 lab=vss}
T {replica output, about 20 um} 140 1600 0 0 0.2 0.2 {}
C {capa.sym} 1000 1640 0 0 {name=Cw_rt m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1610 0 1 {name=l97 lab=rt}
C {lab_pin.sym} 1000 1670 0 1 {name=l98 lab=vss}
T {tail node, about 10 um} 1040 1600 0 0 0.2 0.2 {}
C {capa.sym} 1900 1640 0 0 {name=Cw_am m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1610 0 1 {name=l99 lab=am}
C {lab_pin.sym} 1900 1670 0 1 {name=l100 lab=vss}
T {mirror gate, about 10 um} 1940 1600 0 0 0.2 0.2 {}
C {capa.sym} 2800 1640 0 0 {name=Cw_ao m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1610 0 1 {name=l101 lab=ao}
C {lab_pin.sym} 2800 1670 0 1 {name=l102 lab=vss}
T {first stage output, about 20 um} 2840 1600 0 0 0.2 0.2 {}
C {capa.sym} 100 1860 0 0 {name=Cw_d3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 1830 0 1 {name=l103 lab=d3}
C {lab_pin.sym} 100 1890 0 1 {name=l104 lab=vss}
T {second stage diode, about 10 um} 140 1820 0 0 0.2 0.2 {}
C {capa.sym} 1000 1860 0 0 {name=Cw_out2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1830 0 1 {name=l105 lab=out2}
C {lab_pin.sym} 1000 1890 0 1 {name=l106 lab=vss}
T {second stage output, about 20 um} 1040 1820 0 0 0.2 0.2 {}
C {capa.sym} 1900 1860 0 0 {name=Cw_sn m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1830 0 1 {name=l107 lab=sn}
C {lab_pin.sym} 1900 1890 0 1 {name=l108 lab=vss}
T {start-up sense, about 10 um} 1940 1820 0 0 0.2 0.2 {}
C {capa.sym} 2800 1860 0 0 {name=Cw_rel m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 1830 0 1 {name=l109 lab=rel}
C {lab_pin.sym} 2800 1890 0 1 {name=l110 lab=vss}
T {start-up latch, about 10 um} 2840 1820 0 0 0.2 0.2 {}
C {capa.sym} 100 2080 0 0 {name=Cw_vbn m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 2050 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} 100 2110 0 1 {name=l112 lab=vss}
T {bias line to vbuf and the pumps, about 100 um} 140 2040 0 0 0.2 0.2 {}
C {capa.sym} 1000 2080 0 0 {name=Cw_vctrl m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 2050 0 1 {name=l113 lab=vctrl}
C {lab_pin.sym} 1000 2110 0 1 {name=l114 lab=vss}
T {control line, about 100 um} 1040 2040 0 0 0.2 0.2 {}
