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
T {late samples up and early samples dn one reset pulse plus 0.25 ns after their own edge, so either is set} -700 -500 0 0 0.2 0.2 {}
T {only when the phase error exceeds 0.25 ns. hold samples dn later still and stays set until clear.} -700 -470 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 -250 0 0 {name=xdr1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -250 0 0 {name=l12 lab=ref}
C {lab_pin.sym} -360 -250 0 0 {name=l13 lab=rd1}
T {window delay, reset pulse plus 0.25 ns} -460 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -150 -250 0 0 {name=xdr2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 -250 0 0 {name=l14 lab=rd1}
C {lab_pin.sym} -110 -250 0 0 {name=l15 lab=rd2}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 -250 0 0 {name=xdr3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -250 0 0 {name=l16 lab=rd2}
C {lab_pin.sym} 140 -250 0 0 {name=l17 lab=rd3}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 -100 0 0 {name=xdf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -100 0 0 {name=l18 lab=fb}
C {lab_pin.sym} -360 -100 0 0 {name=l19 lab=fd1}
C {sky130_stdcells/dlygate4sd3_1.sym} -150 -100 0 0 {name=xdf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 -100 0 0 {name=l20 lab=fd1}
C {lab_pin.sym} -110 -100 0 0 {name=l21 lab=fd2}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 -100 0 0 {name=xdf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -100 0 0 {name=l22 lab=fd2}
C {lab_pin.sym} 140 -100 0 0 {name=l23 lab=fd3}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 50 0 0 {name=xdh1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 50 0 0 {name=l24 lab=fd3}
C {lab_pin.sym} -360 50 0 0 {name=l25 lab=fh1}
T {hold delay, past every DN pulse in lock, hold before fb + 2 ns} -460 90 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} -150 50 0 0 {name=xdh2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -190 50 0 0 {name=l26 lab=fh1}
C {lab_pin.sym} -110 50 0 0 {name=l27 lab=fh2}
C {sky130_stdcells/dfxtp_1.sym} 500 -250 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 -260 0 0 {name=l28 lab=rd3}
C {lab_pin.sym} 410 -240 0 0 {name=l29 lab=up}
C {lab_pin.sym} 590 -260 0 0 {name=l30 lab=late}
T {up still high, fb late} 440 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 500 -100 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 -110 0 0 {name=l31 lab=fd3}
C {lab_pin.sym} 410 -90 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 590 -110 0 0 {name=l33 lab=early}
T {dn still high, fb early} 440 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 200 200 0 0 {name=xsticky VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 120 160 0 0 {name=l34 lab=dn}
C {lab_pin.sym} 120 200 0 0 {name=l35 lab=arm}
C {lab_pin.sym} 120 240 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 280 200 0 0 {name=l37 lab=holdd}
T {keeps hold set once taken} 140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 350 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 350 0 0 {name=l38 lab=clear}
C {lab_pin.sym} 240 350 0 0 {name=l39 lab=clearb}
C {sky130_stdcells/dfrtp_1.sym} 500 200 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 180 0 0 {name=l40 lab=fh2}
C {lab_pin.sym} 410 200 0 0 {name=l41 lab=holdd}
C {lab_pin.sym} 410 220 0 0 {name=l42 lab=clearb}
C {lab_pin.sym} 590 180 0 0 {name=l43 lab=hold}
T {missing reference} 440 240 0 0 0.2 0.2 {}
C {capa.sym} 900 -300 0 0 {name=Cw_ref m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -330 0 0 {name=l44 lab=ref}
C {lab_pin.sym} 900 -270 0 0 {name=l45 lab=vss}
T {40 um} 915 -310 0 0 0.2 0.2 {}
C {capa.sym} 1050 -300 0 0 {name=Cw_fb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 -330 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 1050 -270 0 0 {name=l47 lab=vss}
T {40 um} 1065 -310 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=Cw_up m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=l48 lab=up}
C {lab_pin.sym} 1200 -270 0 0 {name=l49 lab=vss}
T {60 um} 1215 -310 0 0 0.2 0.2 {}
C {capa.sym} 1350 -300 0 0 {name=Cw_dn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 -330 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 1350 -270 0 0 {name=l51 lab=vss}
T {60 um} 1365 -310 0 0 0.2 0.2 {}
C {capa.sym} 1500 -300 0 0 {name=Cw_arm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=l52 lab=arm}
C {lab_pin.sym} 1500 -270 0 0 {name=l53 lab=vss}
T {50 um} 1515 -310 0 0 0.2 0.2 {}
C {capa.sym} 1650 -300 0 0 {name=Cw_clear m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -330 0 0 {name=l54 lab=clear}
C {lab_pin.sym} 1650 -270 0 0 {name=l55 lab=vss}
T {50 um} 1665 -310 0 0 0.2 0.2 {}
C {capa.sym} 900 -150 0 0 {name=Cw_early m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -180 0 0 {name=l56 lab=early}
C {lab_pin.sym} 900 -120 0 0 {name=l57 lab=vss}
T {80 um} 915 -160 0 0 0.2 0.2 {}
C {capa.sym} 1050 -150 0 0 {name=Cw_late m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 -180 0 0 {name=l58 lab=late}
C {lab_pin.sym} 1050 -120 0 0 {name=l59 lab=vss}
T {80 um} 1065 -160 0 0 0.2 0.2 {}
C {capa.sym} 1200 -150 0 0 {name=Cw_hold m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -180 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 1200 -120 0 0 {name=l61 lab=vss}
T {80 um} 1215 -160 0 0 0.2 0.2 {}
C {capa.sym} 1350 -150 0 0 {name=Cw_holdd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 -180 0 0 {name=l62 lab=holdd}
C {lab_pin.sym} 1350 -120 0 0 {name=l63 lab=vss}
T {5 um} 1365 -160 0 0 0.2 0.2 {}
C {capa.sym} 1500 -150 0 0 {name=Cw_clearb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -180 0 0 {name=l64 lab=clearb}
C {lab_pin.sym} 1500 -120 0 0 {name=l65 lab=vss}
T {5 um} 1515 -160 0 0 0.2 0.2 {}
C {capa.sym} 1650 -150 0 0 {name=Cw_rd1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -180 0 0 {name=l66 lab=rd1}
C {lab_pin.sym} 1650 -120 0 0 {name=l67 lab=vss}
T {5 um} 1665 -160 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cw_rd2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -30 0 0 {name=l68 lab=rd2}
C {lab_pin.sym} 900 30 0 0 {name=l69 lab=vss}
T {5 um} 915 -10 0 0 0.2 0.2 {}
C {capa.sym} 1050 0 0 0 {name=Cw_rd3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 -30 0 0 {name=l70 lab=rd3}
C {lab_pin.sym} 1050 30 0 0 {name=l71 lab=vss}
T {5 um} 1065 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw_fd1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l72 lab=fd1}
C {lab_pin.sym} 1200 30 0 0 {name=l73 lab=vss}
T {5 um} 1215 -10 0 0 0.2 0.2 {}
C {capa.sym} 1350 0 0 0 {name=Cw_fd2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 -30 0 0 {name=l74 lab=fd2}
C {lab_pin.sym} 1350 30 0 0 {name=l75 lab=vss}
T {5 um} 1365 -10 0 0 0.2 0.2 {}
C {capa.sym} 1500 0 0 0 {name=Cw_fd3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l76 lab=fd3}
C {lab_pin.sym} 1500 30 0 0 {name=l77 lab=vss}
T {5 um} 1515 -10 0 0 0.2 0.2 {}
C {capa.sym} 1650 0 0 0 {name=Cw_fh1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -30 0 0 {name=l78 lab=fh1}
C {lab_pin.sym} 1650 30 0 0 {name=l79 lab=vss}
T {5 um} 1665 -10 0 0 0.2 0.2 {}
C {capa.sym} 900 150 0 0 {name=Cw_fh2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 120 0 0 {name=l80 lab=fh2}
C {lab_pin.sym} 900 180 0 0 {name=l81 lab=vss}
T {5 um} 915 140 0 0 0.2 0.2 {}
