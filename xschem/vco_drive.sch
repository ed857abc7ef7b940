v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_drive.sch  Switch gates, off lines and bank enables
------------------------------------------------------------} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 90 0 0 {name=p4 lab=code0}
C {ipin.sym} -300 120 0 0 {name=p5 lab=code1}
C {ipin.sym} -300 150 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=code3}
C {ipin.sym} -300 210 0 0 {name=p8 lab=voff}
C {opin.sym} -300 240 0 0 {name=p9 lab=sw0}
C {opin.sym} -300 270 0 0 {name=p10 lab=sw1}
C {opin.sym} -300 300 0 0 {name=p11 lab=sw2}
C {opin.sym} -300 330 0 0 {name=p12 lab=sw3}
C {opin.sym} -300 360 0 0 {name=p13 lab=off0}
C {opin.sym} -300 390 0 0 {name=p14 lab=off1}
C {opin.sym} -300 420 0 0 {name=p15 lab=off2}
C {opin.sym} -300 450 0 0 {name=p16 lab=off3}
C {opin.sym} -300 480 0 0 {name=p17 lab=enb}
C {opin.sym} -300 510 0 0 {name=p18 lab=enb_n}
C {opin.sym} -300 540 0 0 {name=p19 lab=enc}
C {opin.sym} -300 570 0 0 {name=p20 lab=enc_n}
T {Power-down} 240 80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mpdin L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l1 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 320 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {fans out to eight gates} 345 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=Mpdip L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 230 0 0 {name=l6 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 640 200 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Bit 0} 240 340 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=Mci0n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l9 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 320 490 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l11 sig_type=std_logic lab=code0}
C {lab_pin.sym} 320 460 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input inverter} 345 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 460 0 0 {name=Mci0p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 490 0 0 {name=l14 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 640 460 0 0 {name=l15 sig_type=std_logic lab=code0}
C {lab_pin.sym} 680 460 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 460 0 0 {name=Msn0na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l17 sig_type=std_logic lab=sw0_a}
C {lab_pin.sym} 1040 490 0 0 {name=l18 sig_type=std_logic lab=msn0_stack}
C {lab_pin.sym} 1000 460 0 0 {name=l19 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1040 460 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switch gate, code and not pd} 1065 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 460 0 0 {name=Msn0nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 430 0 0 {name=l21 sig_type=std_logic lab=msn0_stack}
C {lab_pin.sym} 1400 490 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 460 0 0 {name=l23 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 460 0 0 {name=Msn0pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 490 0 0 {name=l26 sig_type=std_logic lab=sw0_a}
C {lab_pin.sym} 1720 460 0 0 {name=l27 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1760 460 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 460 0 0 {name=Msn0pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 490 0 0 {name=l30 sig_type=std_logic lab=sw0_a}
C {lab_pin.sym} 2080 460 0 0 {name=l31 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 460 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 460 0 0 {name=Ms0an L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 430 0 0 {name=l33 sig_type=std_logic lab=sw0_b}
C {lab_pin.sym} 2480 490 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 460 0 0 {name=l35 sig_type=std_logic lab=sw0_a}
C {lab_pin.sym} 2480 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {taper of 4} 2505 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 460 0 0 {name=Ms0ap L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 430 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 490 0 0 {name=l38 sig_type=std_logic lab=sw0_b}
C {lab_pin.sym} 2800 460 0 0 {name=l39 sig_type=std_logic lab=sw0_a}
C {lab_pin.sym} 2840 460 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=Ms0bn L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l41 sig_type=std_logic lab=sw0_c}
C {lab_pin.sym} 320 750 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l43 sig_type=std_logic lab=sw0_b}
C {lab_pin.sym} 320 720 0 0 {name=l44 sig_type=std_logic lab=vss}
T {taper of 4} 345 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 0 0 {name=Ms0bp L=0.25 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 690 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 750 0 0 {name=l46 sig_type=std_logic lab=sw0_c}
C {lab_pin.sym} 640 720 0 0 {name=l47 sig_type=std_logic lab=sw0_b}
C {lab_pin.sym} 680 720 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 720 0 0 {name=Ms0cn L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l49 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 1040 750 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 720 0 0 {name=l51 sig_type=std_logic lab=sw0_c}
C {lab_pin.sym} 1040 720 0 0 {name=l52 sig_type=std_logic lab=vss}
T {drives 140 um of switch gate} 1065 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 720 0 0 {name=Ms0cp L=0.25 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 750 0 0 {name=l54 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 1360 720 0 0 {name=l55 sig_type=std_logic lab=sw0_c}
C {lab_pin.sym} 1400 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 720 0 0 {name=Mcl0na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l57 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 1760 750 0 0 {name=l58 sig_type=std_logic lab=mcl0_stack}
C {lab_pin.sym} 1720 720 0 0 {name=l59 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1760 720 0 0 {name=l60 sig_type=std_logic lab=vss}
T {off line low when set or in pd} 1785 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=Mcl0nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l61 sig_type=std_logic lab=mcl0_stack}
C {lab_pin.sym} 2120 750 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 720 0 0 {name=l63 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 720 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 720 0 0 {name=Mcl0pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 690 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 750 0 0 {name=l66 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 2440 720 0 0 {name=l67 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 2480 720 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 720 0 0 {name=Mcl0pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 690 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 750 0 0 {name=l70 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 2800 720 0 0 {name=l71 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 720 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=Mci0xn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l73 sig_type=std_logic lab=off0_ctl_n}
C {lab_pin.sym} 320 1010 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 980 0 0 {name=l75 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 320 980 0 0 {name=l76 sig_type=std_logic lab=vss}
T {pass-gate drive} 345 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 980 0 0 {name=Mci0xp L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1010 0 0 {name=l78 sig_type=std_logic lab=off0_ctl_n}
C {lab_pin.sym} 640 980 0 0 {name=l79 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 680 980 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 980 0 0 {name=Mot0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l81 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1040 1010 0 0 {name=l82 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1000 980 0 0 {name=l83 sig_type=std_logic lab=off0_ctl_n}
C {lab_pin.sym} 1040 980 0 0 {name=l84 sig_type=std_logic lab=vss}
T {pass gate, strong while the line is low} 1065 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 980 0 0 {name=Mop0 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 950 0 0 {name=l85 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1400 1010 0 0 {name=l86 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1360 980 0 0 {name=l87 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 1400 980 0 0 {name=l88 sig_type=std_logic lab=voff}
T {pass gate, completes the rise to voff} 1425 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 980 0 0 {name=Mon0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l89 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1760 1010 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 980 0 0 {name=l91 sig_type=std_logic lab=off0_ctl}
C {lab_pin.sym} 1760 980 0 0 {name=l92 sig_type=std_logic lab=vss}
T {off line pull-down} 1785 1020 0 0 0.2 0.2 {}
T {Bit 1} 240 1120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1240 0 0 {name=Mci1n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1210 0 0 {name=l93 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 320 1270 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1240 0 0 {name=l95 sig_type=std_logic lab=code1}
C {lab_pin.sym} 320 1240 0 0 {name=l96 sig_type=std_logic lab=vss}
T {input inverter} 345 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1240 0 0 {name=Mci1p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1210 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1270 0 0 {name=l98 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 640 1240 0 0 {name=l99 sig_type=std_logic lab=code1}
C {lab_pin.sym} 680 1240 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1240 0 0 {name=Msn1na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l101 sig_type=std_logic lab=sw1_a}
C {lab_pin.sym} 1040 1270 0 0 {name=l102 sig_type=std_logic lab=msn1_stack}
C {lab_pin.sym} 1000 1240 0 0 {name=l103 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1040 1240 0 0 {name=l104 sig_type=std_logic lab=vss}
T {switch gate, code and not pd} 1065 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1240 0 0 {name=Msn1nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1210 0 0 {name=l105 sig_type=std_logic lab=msn1_stack}
C {lab_pin.sym} 1400 1270 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 1240 0 0 {name=l107 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 1240 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1240 0 0 {name=Msn1pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1210 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1270 0 0 {name=l110 sig_type=std_logic lab=sw1_a}
C {lab_pin.sym} 1720 1240 0 0 {name=l111 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1760 1240 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1240 0 0 {name=Msn1pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1270 0 0 {name=l114 sig_type=std_logic lab=sw1_a}
C {lab_pin.sym} 2080 1240 0 0 {name=l115 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 1240 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1240 0 0 {name=Ms1an L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1210 0 0 {name=l117 sig_type=std_logic lab=sw1_b}
C {lab_pin.sym} 2480 1270 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1240 0 0 {name=l119 sig_type=std_logic lab=sw1_a}
C {lab_pin.sym} 2480 1240 0 0 {name=l120 sig_type=std_logic lab=vss}
T {taper of 4} 2505 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1240 0 0 {name=Ms1ap L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1210 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 1270 0 0 {name=l122 sig_type=std_logic lab=sw1_b}
C {lab_pin.sym} 2800 1240 0 0 {name=l123 sig_type=std_logic lab=sw1_a}
C {lab_pin.sym} 2840 1240 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=Ms1bn L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l125 sig_type=std_logic lab=sw1_c}
C {lab_pin.sym} 320 1530 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1500 0 0 {name=l127 sig_type=std_logic lab=sw1_b}
C {lab_pin.sym} 320 1500 0 0 {name=l128 sig_type=std_logic lab=vss}
T {taper of 4} 345 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1500 0 0 {name=Ms1bp L=0.25 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1530 0 0 {name=l130 sig_type=std_logic lab=sw1_c}
C {lab_pin.sym} 640 1500 0 0 {name=l131 sig_type=std_logic lab=sw1_b}
C {lab_pin.sym} 680 1500 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1500 0 0 {name=Ms1cn L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l133 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1040 1530 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1500 0 0 {name=l135 sig_type=std_logic lab=sw1_c}
C {lab_pin.sym} 1040 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {drives 280 um of switch gate} 1065 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1500 0 0 {name=Ms1cp L=0.25 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1530 0 0 {name=l138 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1360 1500 0 0 {name=l139 sig_type=std_logic lab=sw1_c}
C {lab_pin.sym} 1400 1500 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1500 0 0 {name=Mcl1na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1470 0 0 {name=l141 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 1760 1530 0 0 {name=l142 sig_type=std_logic lab=mcl1_stack}
C {lab_pin.sym} 1720 1500 0 0 {name=l143 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1760 1500 0 0 {name=l144 sig_type=std_logic lab=vss}
T {off line low when set or in pd} 1785 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=Mcl1nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l145 sig_type=std_logic lab=mcl1_stack}
C {lab_pin.sym} 2120 1530 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1500 0 0 {name=l147 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 1500 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1500 0 0 {name=Mcl1pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1470 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 1530 0 0 {name=l150 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 2440 1500 0 0 {name=l151 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 2480 1500 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1500 0 0 {name=Mcl1pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1470 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 1530 0 0 {name=l154 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 2800 1500 0 0 {name=l155 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 1500 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1760 0 0 {name=Mci1xn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l157 sig_type=std_logic lab=off1_ctl_n}
C {lab_pin.sym} 320 1790 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1760 0 0 {name=l159 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 320 1760 0 0 {name=l160 sig_type=std_logic lab=vss}
T {pass-gate drive} 345 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1760 0 0 {name=Mci1xp L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1790 0 0 {name=l162 sig_type=std_logic lab=off1_ctl_n}
C {lab_pin.sym} 640 1760 0 0 {name=l163 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 680 1760 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1760 0 0 {name=Mot1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l165 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1040 1790 0 0 {name=l166 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1000 1760 0 0 {name=l167 sig_type=std_logic lab=off1_ctl_n}
C {lab_pin.sym} 1040 1760 0 0 {name=l168 sig_type=std_logic lab=vss}
T {pass gate, strong while the line is low} 1065 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1760 0 0 {name=Mop1 L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 1730 0 0 {name=l169 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1400 1790 0 0 {name=l170 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1360 1760 0 0 {name=l171 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 1400 1760 0 0 {name=l172 sig_type=std_logic lab=voff}
T {pass gate, completes the rise to voff} 1425 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1760 0 0 {name=Mon1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 0 {name=l173 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1760 1790 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1760 0 0 {name=l175 sig_type=std_logic lab=off1_ctl}
C {lab_pin.sym} 1760 1760 0 0 {name=l176 sig_type=std_logic lab=vss}
T {off line pull-down} 1785 1800 0 0 0.2 0.2 {}
T {Bit 2} 240 1900 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2020 0 0 {name=Mci2n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1990 0 0 {name=l177 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 320 2050 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2020 0 0 {name=l179 sig_type=std_logic lab=code2}
C {lab_pin.sym} 320 2020 0 0 {name=l180 sig_type=std_logic lab=vss}
T {input inverter} 345 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2020 0 0 {name=Mci2p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1990 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2050 0 0 {name=l182 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 640 2020 0 0 {name=l183 sig_type=std_logic lab=code2}
C {lab_pin.sym} 680 2020 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2020 0 0 {name=Msn2na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1990 0 0 {name=l185 sig_type=std_logic lab=sw2_a}
C {lab_pin.sym} 1040 2050 0 0 {name=l186 sig_type=std_logic lab=msn2_stack}
C {lab_pin.sym} 1000 2020 0 0 {name=l187 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1040 2020 0 0 {name=l188 sig_type=std_logic lab=vss}
T {switch gate, code and not pd} 1065 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2020 0 0 {name=Msn2nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1990 0 0 {name=l189 sig_type=std_logic lab=msn2_stack}
C {lab_pin.sym} 1400 2050 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2020 0 0 {name=l191 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 2020 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2020 0 0 {name=Msn2pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1990 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2050 0 0 {name=l194 sig_type=std_logic lab=sw2_a}
C {lab_pin.sym} 1720 2020 0 0 {name=l195 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1760 2020 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2020 0 0 {name=Msn2pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1990 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2050 0 0 {name=l198 sig_type=std_logic lab=sw2_a}
C {lab_pin.sym} 2080 2020 0 0 {name=l199 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 2020 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2020 0 0 {name=Ms2an L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1990 0 0 {name=l201 sig_type=std_logic lab=sw2_b}
C {lab_pin.sym} 2480 2050 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2020 0 0 {name=l203 sig_type=std_logic lab=sw2_a}
C {lab_pin.sym} 2480 2020 0 0 {name=l204 sig_type=std_logic lab=vss}
T {taper of 4} 2505 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2020 0 0 {name=Ms2ap L=0.25 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1990 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 2050 0 0 {name=l206 sig_type=std_logic lab=sw2_b}
C {lab_pin.sym} 2800 2020 0 0 {name=l207 sig_type=std_logic lab=sw2_a}
C {lab_pin.sym} 2840 2020 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2280 0 0 {name=Ms2bn L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l209 sig_type=std_logic lab=sw2_c}
C {lab_pin.sym} 320 2310 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2280 0 0 {name=l211 sig_type=std_logic lab=sw2_b}
C {lab_pin.sym} 320 2280 0 0 {name=l212 sig_type=std_logic lab=vss}
T {taper of 4} 345 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2280 0 0 {name=Ms2bp L=0.25 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2250 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2310 0 0 {name=l214 sig_type=std_logic lab=sw2_c}
C {lab_pin.sym} 640 2280 0 0 {name=l215 sig_type=std_logic lab=sw2_b}
C {lab_pin.sym} 680 2280 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2280 0 0 {name=Ms2cn L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2250 0 0 {name=l217 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1040 2310 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2280 0 0 {name=l219 sig_type=std_logic lab=sw2_c}
C {lab_pin.sym} 1040 2280 0 0 {name=l220 sig_type=std_logic lab=vss}
T {drives 560 um of switch gate} 1065 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2280 0 0 {name=Ms2cp L=0.25 W=192 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2250 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2310 0 0 {name=l222 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1360 2280 0 0 {name=l223 sig_type=std_logic lab=sw2_c}
C {lab_pin.sym} 1400 2280 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2280 0 0 {name=Mcl2na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2250 0 0 {name=l225 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 1760 2310 0 0 {name=l226 sig_type=std_logic lab=mcl2_stack}
C {lab_pin.sym} 1720 2280 0 0 {name=l227 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1760 2280 0 0 {name=l228 sig_type=std_logic lab=vss}
T {off line low when set or in pd} 1785 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2280 0 0 {name=Mcl2nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 0 {name=l229 sig_type=std_logic lab=mcl2_stack}
C {lab_pin.sym} 2120 2310 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2280 0 0 {name=l231 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 2280 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 2280 0 0 {name=Mcl2pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2250 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 2310 0 0 {name=l234 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 2440 2280 0 0 {name=l235 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 2480 2280 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2280 0 0 {name=Mcl2pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 2250 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 2310 0 0 {name=l238 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 2800 2280 0 0 {name=l239 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 2280 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2540 0 0 {name=Mci2xn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2510 0 0 {name=l241 sig_type=std_logic lab=off2_ctl_n}
C {lab_pin.sym} 320 2570 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2540 0 0 {name=l243 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 320 2540 0 0 {name=l244 sig_type=std_logic lab=vss}
T {pass-gate drive} 345 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2540 0 0 {name=Mci2xp L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2510 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2570 0 0 {name=l246 sig_type=std_logic lab=off2_ctl_n}
C {lab_pin.sym} 640 2540 0 0 {name=l247 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 680 2540 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 2540 0 0 {name=Mot2 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 2510 0 0 {name=l249 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1040 2570 0 0 {name=l250 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1000 2540 0 0 {name=l251 sig_type=std_logic lab=off2_ctl_n}
C {lab_pin.sym} 1040 2540 0 0 {name=l252 sig_type=std_logic lab=vss}
T {pass gate, strong while the line is low} 1065 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2540 0 0 {name=Mop2 L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 2510 0 0 {name=l253 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1400 2570 0 0 {name=l254 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1360 2540 0 0 {name=l255 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 1400 2540 0 0 {name=l256 sig_type=std_logic lab=voff}
T {pass gate, completes the rise to voff} 1425 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2540 0 0 {name=Mon2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2510 0 0 {name=l257 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1760 2570 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2540 0 0 {name=l259 sig_type=std_logic lab=off2_ctl}
C {lab_pin.sym} 1760 2540 0 0 {name=l260 sig_type=std_logic lab=vss}
T {off line pull-down} 1785 2580 0 0 0.2 0.2 {}
T {Bit 3} 240 2680 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2800 0 0 {name=Mci3n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=l261 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 320 2830 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l263 sig_type=std_logic lab=code3}
C {lab_pin.sym} 320 2800 0 0 {name=l264 sig_type=std_logic lab=vss}
T {input inverter} 345 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2800 0 0 {name=Mci3p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2770 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2830 0 0 {name=l266 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 640 2800 0 0 {name=l267 sig_type=std_logic lab=code3}
C {lab_pin.sym} 680 2800 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2800 0 0 {name=Msn3na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 0 {name=l269 sig_type=std_logic lab=sw3_a}
C {lab_pin.sym} 1040 2830 0 0 {name=l270 sig_type=std_logic lab=msn3_stack}
C {lab_pin.sym} 1000 2800 0 0 {name=l271 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1040 2800 0 0 {name=l272 sig_type=std_logic lab=vss}
T {switch gate, code and not pd} 1065 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2800 0 0 {name=Msn3nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=l273 sig_type=std_logic lab=msn3_stack}
C {lab_pin.sym} 1400 2830 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2800 0 0 {name=l275 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 2800 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2800 0 0 {name=Msn3pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2770 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2830 0 0 {name=l278 sig_type=std_logic lab=sw3_a}
C {lab_pin.sym} 1720 2800 0 0 {name=l279 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1760 2800 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2800 0 0 {name=Msn3pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2830 0 0 {name=l282 sig_type=std_logic lab=sw3_a}
C {lab_pin.sym} 2080 2800 0 0 {name=l283 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 2800 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2800 0 0 {name=Ms3an L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2770 0 0 {name=l285 sig_type=std_logic lab=sw3_b}
C {lab_pin.sym} 2480 2830 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2800 0 0 {name=l287 sig_type=std_logic lab=sw3_a}
C {lab_pin.sym} 2480 2800 0 0 {name=l288 sig_type=std_logic lab=vss}
T {taper of 4} 2505 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2800 0 0 {name=Ms3ap L=0.25 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 2770 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 2830 0 0 {name=l290 sig_type=std_logic lab=sw3_b}
C {lab_pin.sym} 2800 2800 0 0 {name=l291 sig_type=std_logic lab=sw3_a}
C {lab_pin.sym} 2840 2800 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3060 0 0 {name=Ms3bn L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3030 0 0 {name=l293 sig_type=std_logic lab=sw3_c}
C {lab_pin.sym} 320 3090 0 0 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3060 0 0 {name=l295 sig_type=std_logic lab=sw3_b}
C {lab_pin.sym} 320 3060 0 0 {name=l296 sig_type=std_logic lab=vss}
T {taper of 4} 345 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3060 0 0 {name=Ms3bp L=0.25 W=60 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3030 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3090 0 0 {name=l298 sig_type=std_logic lab=sw3_c}
C {lab_pin.sym} 640 3060 0 0 {name=l299 sig_type=std_logic lab=sw3_b}
C {lab_pin.sym} 680 3060 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3060 0 0 {name=Ms3cn L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3030 0 0 {name=l301 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1040 3090 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 3060 0 0 {name=l303 sig_type=std_logic lab=sw3_c}
C {lab_pin.sym} 1040 3060 0 0 {name=l304 sig_type=std_logic lab=vss}
T {drives 1120 um of switch gate} 1065 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3060 0 0 {name=Ms3cp L=0.25 W=384 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3030 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3090 0 0 {name=l306 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1360 3060 0 0 {name=l307 sig_type=std_logic lab=sw3_c}
C {lab_pin.sym} 1400 3060 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 3060 0 0 {name=Mcl3na L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3030 0 0 {name=l309 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 1760 3090 0 0 {name=l310 sig_type=std_logic lab=mcl3_stack}
C {lab_pin.sym} 1720 3060 0 0 {name=l311 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1760 3060 0 0 {name=l312 sig_type=std_logic lab=vss}
T {off line low when set or in pd} 1785 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3060 0 0 {name=Mcl3nb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 0 {name=l313 sig_type=std_logic lab=mcl3_stack}
C {lab_pin.sym} 2120 3090 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 3060 0 0 {name=l315 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 3060 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 3060 0 0 {name=Mcl3pa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3030 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3090 0 0 {name=l318 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 2440 3060 0 0 {name=l319 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 2480 3060 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 3060 0 0 {name=Mcl3pb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 3030 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 3090 0 0 {name=l322 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 2800 3060 0 0 {name=l323 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 3060 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3320 0 0 {name=Mci3xn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3290 0 0 {name=l325 sig_type=std_logic lab=off3_ctl_n}
C {lab_pin.sym} 320 3350 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3320 0 0 {name=l327 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 320 3320 0 0 {name=l328 sig_type=std_logic lab=vss}
T {pass-gate drive} 345 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3320 0 0 {name=Mci3xp L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3290 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3350 0 0 {name=l330 sig_type=std_logic lab=off3_ctl_n}
C {lab_pin.sym} 640 3320 0 0 {name=l331 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 680 3320 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 3320 0 0 {name=Mot3 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 3290 0 0 {name=l333 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1040 3350 0 0 {name=l334 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1000 3320 0 0 {name=l335 sig_type=std_logic lab=off3_ctl_n}
C {lab_pin.sym} 1040 3320 0 0 {name=l336 sig_type=std_logic lab=vss}
T {pass gate, strong while the line is low} 1065 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 3320 0 0 {name=Mop3 L=0.35 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 3290 0 0 {name=l337 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1400 3350 0 0 {name=l338 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1360 3320 0 0 {name=l339 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 1400 3320 0 0 {name=l340 sig_type=std_logic lab=voff}
T {pass gate, completes the rise to voff} 1425 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 3320 0 0 {name=Mon3 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3290 0 0 {name=l341 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1760 3350 0 0 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3320 0 0 {name=l343 sig_type=std_logic lab=off3_ctl}
C {lab_pin.sym} 1760 3320 0 0 {name=l344 sig_type=std_logic lab=vss}
T {off line pull-down} 1785 3360 0 0 0.2 0.2 {}
T {Bank enable enb} 240 3460 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3580 0 0 {name=Meenbna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3550 0 0 {name=l345 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 320 3610 0 0 {name=l346 sig_type=std_logic lab=meenb_stack}
C {lab_pin.sym} 280 3580 0 0 {name=l347 sig_type=std_logic lab=code3}
C {lab_pin.sym} 320 3580 0 0 {name=l348 sig_type=std_logic lab=vss}
T {enable logic} 345 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3580 0 0 {name=Meenbnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3550 0 0 {name=l349 sig_type=std_logic lab=meenb_stack}
C {lab_pin.sym} 680 3610 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3580 0 0 {name=l351 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 680 3580 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3580 0 0 {name=Meenbpa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3550 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 3610 0 0 {name=l354 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 1000 3580 0 0 {name=l355 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1040 3580 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3580 0 0 {name=Meenbpb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3550 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3610 0 0 {name=l358 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 1360 3580 0 0 {name=l359 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 3580 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 3580 0 0 {name=Meienbn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3550 0 0 {name=l361 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1760 3610 0 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3580 0 0 {name=l363 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 1760 3580 0 0 {name=l364 sig_type=std_logic lab=vss}
T {bank select gates, about 50 fF} 1785 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3580 0 0 {name=Meienbp L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3550 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3610 0 0 {name=l366 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2080 3580 0 0 {name=l367 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 2120 3580 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 3580 0 0 {name=Menenbn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3550 0 0 {name=l369 sig_type=std_logic lab=enb_n}
C {lab_pin.sym} 2480 3610 0 0 {name=l370 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 3580 0 0 {name=l371 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2480 3580 0 0 {name=l372 sig_type=std_logic lab=vss}
T {complement} 2505 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 3580 0 0 {name=Menenbp L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 3550 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 3610 0 0 {name=l374 sig_type=std_logic lab=enb_n}
C {lab_pin.sym} 2800 3580 0 0 {name=l375 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2840 3580 0 0 {name=l376 sig_type=std_logic lab=vdd}
T {Bank enable enc} 240 3720 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3840 0 0 {name=Meencna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3810 0 0 {name=l377 sig_type=std_logic lab=enc_a}
C {lab_pin.sym} 320 3870 0 0 {name=l378 sig_type=std_logic lab=meenc_stack}
C {lab_pin.sym} 280 3840 0 0 {name=l379 sig_type=std_logic lab=code2}
C {lab_pin.sym} 320 3840 0 0 {name=l380 sig_type=std_logic lab=vss}
T {enable logic} 345 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 3840 0 0 {name=Meencnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3810 0 0 {name=l381 sig_type=std_logic lab=meenc_stack}
C {lab_pin.sym} 680 3870 0 0 {name=l382 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3840 0 0 {name=l383 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 680 3840 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3840 0 0 {name=Meencpa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3810 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 3870 0 0 {name=l386 sig_type=std_logic lab=enc_a}
C {lab_pin.sym} 1000 3840 0 0 {name=l387 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1040 3840 0 0 {name=l388 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3840 0 0 {name=Meencpb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3810 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3870 0 0 {name=l390 sig_type=std_logic lab=enc_a}
C {lab_pin.sym} 1360 3840 0 0 {name=l391 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 3840 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 3840 0 0 {name=Meiencn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3810 0 0 {name=l393 sig_type=std_logic lab=enc}
C {lab_pin.sym} 1760 3870 0 0 {name=l394 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3840 0 0 {name=l395 sig_type=std_logic lab=enc_a}
C {lab_pin.sym} 1760 3840 0 0 {name=l396 sig_type=std_logic lab=vss}
T {bank select gates, about 50 fF} 1785 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3840 0 0 {name=Meiencp L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3810 0 0 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3870 0 0 {name=l398 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2080 3840 0 0 {name=l399 sig_type=std_logic lab=enc_a}
C {lab_pin.sym} 2120 3840 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 3840 0 0 {name=Menencn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3810 0 0 {name=l401 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2480 3870 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 3840 0 0 {name=l403 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2480 3840 0 0 {name=l404 sig_type=std_logic lab=vss}
T {complement} 2505 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 3840 0 0 {name=Menencp L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 3810 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 3870 0 0 {name=l406 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2800 3840 0 0 {name=l407 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2840 3840 0 0 {name=l408 sig_type=std_logic lab=vdd}
