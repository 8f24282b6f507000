v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1800 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1830 0 1 {name=l200 lab=xa}
C {lab_pin.sym} 20 -1770 0 1 {name=l201 lab=t}
C {lab_pin.sym} -20 -1800 0 0 {name=l202 lab=inp}
C {lab_pin.sym} 20 -1800 0 1 {name=l203 lab=vss}
T {pair on the ring outputs, no level shift; 6/0.15 loads each ring output as the two 4 um gates did} -60 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1800 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1830 0 1 {name=l204 lab=xb}
C {lab_pin.sym} 320 -1770 0 1 {name=l205 lab=t}
C {lab_pin.sym} 280 -1800 0 0 {name=l206 lab=inn}
C {lab_pin.sym} 320 -1800 0 1 {name=l207 lab=vss}
T {matches M1} 240 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1800 0 0 {name=M5 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1830 0 1 {name=l208 lab=t}
C {lab_pin.sym} 620 -1770 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 580 -1800 0 0 {name=l210 lab=vbnf}
C {lab_pin.sym} 620 -1800 0 1 {name=l211 lab=vss}
T {tail on VBN at the ring tail's L = 0.5; 16 um keeps the pair fast at the lock point, about 320 uA at tt} 540 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1800 0 0 {name=M3 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1830 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 920 -1770 0 1 {name=l213 lab=xa}
C {lab_pin.sym} 880 -1800 0 0 {name=l214 lab=xa}
C {lab_pin.sym} 920 -1800 0 1 {name=l215 lab=vdd}
T {load diode of M1, L = 0.3 for mirror matching, which sets the duty spread} 840 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1800 0 0 {name=M8 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1830 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1220 -1770 0 1 {name=l217 lab=xb}
C {lab_pin.sym} 1180 -1800 0 0 {name=l218 lab=xb}
C {lab_pin.sym} 1220 -1800 0 1 {name=l219 lab=vdd}
T {load diode of M2} 1140 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1800 0 0 {name=M4 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1830 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 1520 -1770 0 1 {name=l221 lab=a0}
C {lab_pin.sym} 1480 -1800 0 0 {name=l222 lab=xa}
C {lab_pin.sym} 1520 -1800 0 1 {name=l223 lab=vdd}
T {pull-up of a0, 1:1 so a0 follows inp} 1440 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1800 0 0 {name=M9 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1830 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1820 -1770 0 1 {name=l225 lab=b0}
C {lab_pin.sym} 1780 -1800 0 0 {name=l226 lab=xb}
C {lab_pin.sym} 1820 -1800 0 1 {name=l227 lab=vdd}
T {pull-up of b0, matches M4} 1740 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1800 0 0 {name=M6 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1830 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 2120 -1770 0 1 {name=l229 lab=ya}
C {lab_pin.sym} 2080 -1800 0 0 {name=l230 lab=xb}
C {lab_pin.sym} 2120 -1800 0 1 {name=l231 lab=vdd}
T {copy of the inn side for the pull-down of a0} 2040 -1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1500 0 0 {name=M7 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1530 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 20 -1470 0 1 {name=l233 lab=yb}
C {lab_pin.sym} -20 -1500 0 0 {name=l234 lab=xa}
C {lab_pin.sym} 20 -1500 0 1 {name=l235 lab=vdd}
T {copy of the inp side for the pull-down of b0} -60 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1500 0 0 {name=M10 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1530 0 1 {name=l236 lab=ya}
C {lab_pin.sym} 320 -1470 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 280 -1500 0 0 {name=l238 lab=ya}
C {lab_pin.sym} 320 -1500 0 1 {name=l239 lab=vss}
T {folding diode, a0 pull-down referred to vss, L = 0.3 for matching} 240 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1500 0 0 {name=M11 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1530 0 1 {name=l240 lab=a0}
C {lab_pin.sym} 620 -1470 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 580 -1500 0 0 {name=l242 lab=ya}
C {lab_pin.sym} 620 -1500 0 1 {name=l243 lab=vss}
T {pull-down of a0, 1:1, so a0 swings rail to rail} 540 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1500 0 0 {name=M32 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1530 0 1 {name=l244 lab=yb}
C {lab_pin.sym} 920 -1470 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 880 -1500 0 0 {name=l246 lab=yb}
C {lab_pin.sym} 920 -1500 0 1 {name=l247 lab=vss}
T {matches M10} 840 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1500 0 0 {name=M33 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1530 0 1 {name=l248 lab=b0}
C {lab_pin.sym} 1220 -1470 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1180 -1500 0 0 {name=l250 lab=yb}
C {lab_pin.sym} 1220 -1500 0 1 {name=l251 lab=vss}
T {matches M11} 1140 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1500 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1530 0 1 {name=l252 lab=a1}
C {lab_pin.sym} 1520 -1470 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 1480 -1500 0 0 {name=l254 lab=a0}
C {lab_pin.sym} 1520 -1500 0 1 {name=l255 lab=vss}
T {2/4 trips near mid-rail now that a0 swings rail to rail} 1440 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1500 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1530 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 1820 -1470 0 1 {name=l257 lab=a1}
C {lab_pin.sym} 1780 -1500 0 0 {name=l258 lab=a0}
C {lab_pin.sym} 1820 -1500 0 1 {name=l259 lab=vdd}
T {pull-up of the a side} 1740 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1500 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -1530 0 1 {name=l260 lab=b1}
C {lab_pin.sym} 2120 -1470 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2080 -1500 0 0 {name=l262 lab=b0}
C {lab_pin.sym} 2120 -1500 0 1 {name=l263 lab=vss}
T {matches M12} 2040 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 20 -1170 0 1 {name=l265 lab=b1}
C {lab_pin.sym} -20 -1200 0 0 {name=l266 lab=b0}
C {lab_pin.sym} 20 -1200 0 1 {name=l267 lab=vdd}
T {matches M13} -60 -1300 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=Cw_t m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1770 0 1 {name=l268 lab=t}
C {lab_pin.sym} 1200 1830 0 1 {name=l269 lab=vss}
T {wire t, about 5 um} 1140 1700 0 0 0.2 0.2 {}
C {capa.sym} 1500 1800 0 0 {name=Cw_ya m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1770 0 1 {name=l270 lab=ya}
C {lab_pin.sym} 1500 1830 0 1 {name=l271 lab=vss}
T {wire ya, about 8 um} 1440 1700 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=Cw_yb m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1770 0 1 {name=l272 lab=yb}
C {lab_pin.sym} 1800 1830 0 1 {name=l273 lab=vss}
T {wire yb, about 8 um} 1740 1700 0 0 0.2 0.2 {}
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
C {capa.sym} 300 1200 0 0 {name=Cw_xa m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1170 0 1 {name=l130 lab=xa}
C {lab_pin.sym} 300 1230 0 1 {name=l131 lab=vss}
T {wire xa, about 8 um} 240 1100 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=Cw_xb m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1170 0 1 {name=l132 lab=xb}
C {lab_pin.sym} 600 1230 0 1 {name=l133 lab=vss}
T {wire xb, about 8 um} 540 1100 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=RF W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l300 lab=vbn}
C {lab_pin.sym} 2400 1830 0 1 {name=l301 lab=vbnf}
C {lab_pin.sym} 2380 1800 0 0 {name=l302 lab=vss}
T {tail gate filter, about 37 kohm; with M5's gate on VBN itself, band 4 did not start at ff and VCTRL 0.45 V} 2340 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1800 0 0 {name=CF W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2700 1770 0 1 {name=l303 lab=vbnf}
C {lab_pin.sym} 2700 1830 0 1 {name=l304 lab=vss}
T {about 0.8 pF, a pole near 5 MHz with RF, above the loop; a 20 MHz pole still stopped band 4} 2640 1700 0 0 0.2 0.2 {}
