v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=fb}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=up}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=dn}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=arm}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=clear}
C {opin.sym} -700 -240 0 0 {name=p9 lab=early}
C {opin.sym} -700 -220 0 0 {name=p10 lab=late}
C {opin.sym} -700 -200 0 0 {name=p11 lab=hold}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -400 -250 0 0 {name=xdr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -250 0 0 {name=l12 lab=ref}
C {lab_pin.sym} -360 -250 0 0 {name=l13 lab=rd1}
T {window, PFD ref-to-up fall plus 0.25 ns, scales with it over corners} -460 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -150 -250 0 0 {name=xdr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 -250 0 0 {name=l14 lab=rd1}
C {lab_pin.sym} -110 -250 0 0 {name=l15 lab=rd2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 -250 0 0 {name=xdr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -250 0 0 {name=l16 lab=rd2}
C {lab_pin.sym} 140 -250 0 0 {name=l17 lab=rd3}
C {sky130_stdcells/dlymetal6s2s_1.sym} 350 -250 0 0 {name=xdr4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -250 0 0 {name=l18 lab=rd3}
C {lab_pin.sym} 390 -250 0 0 {name=l19 lab=rd4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -400 -100 0 0 {name=xdf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -100 0 0 {name=l20 lab=fb}
C {lab_pin.sym} -360 -100 0 0 {name=l21 lab=fd1}
T {window, PFD ref-to-up fall plus 0.25 ns, scales with it over corners} -460 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -150 -100 0 0 {name=xdf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 -100 0 0 {name=l22 lab=fd1}
C {lab_pin.sym} -110 -100 0 0 {name=l23 lab=fd2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 -100 0 0 {name=xdf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -100 0 0 {name=l24 lab=fd2}
C {lab_pin.sym} 140 -100 0 0 {name=l25 lab=fd3}
C {sky130_stdcells/dlymetal6s2s_1.sym} 350 -100 0 0 {name=xdf4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -100 0 0 {name=l26 lab=fd3}
C {lab_pin.sym} 390 -100 0 0 {name=l27 lab=fd4}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 50 0 0 {name=xdh1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 50 0 0 {name=l28 lab=fb}
C {lab_pin.sym} -360 50 0 0 {name=l29 lab=fh1}
T {sd3 grows least at ss, so hold sits after 0.5 ns + reset of DN at every corner} -460 90 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -150 50 0 0 {name=xdh2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 50 0 0 {name=l30 lab=fh1}
C {lab_pin.sym} -110 50 0 0 {name=l31 lab=fh2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 100 50 0 0 {name=xdh3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 50 0 0 {name=l32 lab=fh2}
C {lab_pin.sym} 140 50 0 0 {name=l33 lab=fh3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 350 50 0 0 {name=xdh4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 50 0 0 {name=l34 lab=fh3}
C {lab_pin.sym} 390 50 0 0 {name=l35 lab=fh4}
C {sky130_stdcells/dfxtp_1.sym} 700 -250 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -260 0 0 {name=l36 lab=rd4}
C {lab_pin.sym} 610 -240 0 0 {name=l37 lab=up}
C {lab_pin.sym} 790 -260 0 0 {name=l38 lab=late}
T {up still high, fb late} 640 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 700 -100 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -110 0 0 {name=l39 lab=fd4}
C {lab_pin.sym} 610 -90 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 790 -110 0 0 {name=l41 lab=early}
T {dn still high, fb early} 640 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 250 0 0 {name=xset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 210 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 340 250 0 0 {name=l43 lab=fh4}
C {lab_pin.sym} 340 290 0 0 {name=l44 lab=arm}
C {lab_pin.sym} 460 250 0 0 {name=l45 lab=setb}
T {dn high after the hold delay} 340 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 700 250 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 230 0 0 {name=l46 lab=setb}
C {lab_pin.sym} 640 270 0 0 {name=l47 lab=holdb}
C {lab_pin.sym} 760 250 0 0 {name=l48 lab=hold}
T {latch, not a flop, to save clock-to-Q before the DN cut} 640 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 400 0 0 {name=xholdb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 380 0 0 {name=l49 lab=hold}
C {lab_pin.sym} 640 420 0 0 {name=l50 lab=clearb}
C {lab_pin.sym} 760 400 0 0 {name=l51 lab=holdb}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 400 0 0 {name=l52 lab=clear}
C {lab_pin.sym} 440 400 0 0 {name=l53 lab=clearb}
C {capa.sym} 1100 -300 0 0 {name=Cw_ref m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -330 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 1100 -270 0 0 {name=l55 lab=vss}
T {40 um} 1115 -310 0 0 0.2 0.2 {}
C {capa.sym} 1250 -300 0 0 {name=Cw_fb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -330 0 0 {name=l56 lab=fb}
C {lab_pin.sym} 1250 -270 0 0 {name=l57 lab=vss}
T {40 um} 1265 -310 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=Cw_up m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l58 lab=up}
C {lab_pin.sym} 1400 -270 0 0 {name=l59 lab=vss}
T {60 um} 1415 -310 0 0 0.2 0.2 {}
C {capa.sym} 1550 -300 0 0 {name=Cw_dn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -330 0 0 {name=l60 lab=dn}
C {lab_pin.sym} 1550 -270 0 0 {name=l61 lab=vss}
T {60 um} 1565 -310 0 0 0.2 0.2 {}
C {capa.sym} 1700 -300 0 0 {name=Cw_arm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=l62 lab=arm}
C {lab_pin.sym} 1700 -270 0 0 {name=l63 lab=vss}
T {50 um} 1715 -310 0 0 0.2 0.2 {}
C {capa.sym} 1850 -300 0 0 {name=Cw_clear m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -330 0 0 {name=l64 lab=clear}
C {lab_pin.sym} 1850 -270 0 0 {name=l65 lab=vss}
T {50 um} 1865 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -150 0 0 {name=Cw_early m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -180 0 0 {name=l66 lab=early}
C {lab_pin.sym} 1100 -120 0 0 {name=l67 lab=vss}
T {80 um} 1115 -160 0 0 0.2 0.2 {}
C {capa.sym} 1250 -150 0 0 {name=Cw_late m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -180 0 0 {name=l68 lab=late}
C {lab_pin.sym} 1250 -120 0 0 {name=l69 lab=vss}
T {80 um} 1265 -160 0 0 0.2 0.2 {}
C {capa.sym} 1400 -150 0 0 {name=Cw_hold m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -180 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 1400 -120 0 0 {name=l71 lab=vss}
T {80 um} 1415 -160 0 0 0.2 0.2 {}
C {capa.sym} 1550 -150 0 0 {name=Cw_setb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -180 0 0 {name=l72 lab=setb}
C {lab_pin.sym} 1550 -120 0 0 {name=l73 lab=vss}
T {5 um} 1565 -160 0 0 0.2 0.2 {}
C {capa.sym} 1700 -150 0 0 {name=Cw_holdb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -180 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} 1700 -120 0 0 {name=l75 lab=vss}
T {5 um} 1715 -160 0 0 0.2 0.2 {}
C {capa.sym} 1850 -150 0 0 {name=Cw_clearb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -180 0 0 {name=l76 lab=clearb}
C {lab_pin.sym} 1850 -120 0 0 {name=l77 lab=vss}
T {5 um} 1865 -160 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=Cw_rd1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -30 0 0 {name=l78 lab=rd1}
C {lab_pin.sym} 1100 30 0 0 {name=l79 lab=vss}
T {5 um} 1115 -10 0 0 0.2 0.2 {}
C {capa.sym} 1250 0 0 0 {name=Cw_rd2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -30 0 0 {name=l80 lab=rd2}
C {lab_pin.sym} 1250 30 0 0 {name=l81 lab=vss}
T {5 um} 1265 -10 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=Cw_rd3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l82 lab=rd3}
C {lab_pin.sym} 1400 30 0 0 {name=l83 lab=vss}
T {5 um} 1415 -10 0 0 0.2 0.2 {}
C {capa.sym} 1550 0 0 0 {name=Cw_rd4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 -30 0 0 {name=l84 lab=rd4}
C {lab_pin.sym} 1550 30 0 0 {name=l85 lab=vss}
T {5 um} 1565 -10 0 0 0.2 0.2 {}
C {capa.sym} 1700 0 0 0 {name=Cw_fd1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -30 0 0 {name=l86 lab=fd1}
C {lab_pin.sym} 1700 30 0 0 {name=l87 lab=vss}
T {5 um} 1715 -10 0 0 0.2 0.2 {}
C {capa.sym} 1850 0 0 0 {name=Cw_fd2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 -30 0 0 {name=l88 lab=fd2}
C {lab_pin.sym} 1850 30 0 0 {name=l89 lab=vss}
T {5 um} 1865 -10 0 0 0.2 0.2 {}
C {capa.sym} 1100 150 0 0 {name=Cw_fd3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 120 0 0 {name=l90 lab=fd3}
C {lab_pin.sym} 1100 180 0 0 {name=l91 lab=vss}
T {5 um} 1115 140 0 0 0.2 0.2 {}
C {capa.sym} 1250 150 0 0 {name=Cw_fd4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 120 0 0 {name=l92 lab=fd4}
C {lab_pin.sym} 1250 180 0 0 {name=l93 lab=vss}
T {5 um} 1265 140 0 0 0.2 0.2 {}
C {capa.sym} 1400 150 0 0 {name=Cw_fh1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 120 0 0 {name=l94 lab=fh1}
C {lab_pin.sym} 1400 180 0 0 {name=l95 lab=vss}
T {5 um} 1415 140 0 0 0.2 0.2 {}
C {capa.sym} 1550 150 0 0 {name=Cw_fh2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 120 0 0 {name=l96 lab=fh2}
C {lab_pin.sym} 1550 180 0 0 {name=l97 lab=vss}
T {5 um} 1565 140 0 0 0.2 0.2 {}
C {capa.sym} 1700 150 0 0 {name=Cw_fh3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 120 0 0 {name=l98 lab=fh3}
C {lab_pin.sym} 1700 180 0 0 {name=l99 lab=vss}
T {5 um} 1715 140 0 0 0.2 0.2 {}
C {capa.sym} 1850 150 0 0 {name=Cw_fh4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 120 0 0 {name=l100 lab=fh4}
C {lab_pin.sym} 1850 180 0 0 {name=l101 lab=vss}
T {5 um} 1865 140 0 0 0.2 0.2 {}
