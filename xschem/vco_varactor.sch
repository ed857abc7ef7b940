v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_varactor.sch  I-MOS varactor banks A, B and C} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -60 0 0 {name=p_tankp lab=tankp}
C {iopin.sym} -400 -40 0 0 {name=p_tankn lab=tankn}
C {ipin.sym} -400 -20 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -400 0 0 0 {name=p_mid lab=mid}
C {ipin.sym} -400 20 0 0 {name=p_lvl0 lab=lvl0}
C {ipin.sym} -400 40 0 0 {name=p_lvl1 lab=lvl1}
C {ipin.sym} -400 60 0 0 {name=p_lvl2 lab=lvl2}
C {ipin.sym} -400 80 0 0 {name=p_lvl3 lab=lvl3}
C {ipin.sym} -400 100 0 0 {name=p_enb lab=enb}
C {ipin.sym} -400 120 0 0 {name=p_enb_n lab=enb_n}
C {ipin.sym} -400 140 0 0 {name=p_enc lab=enc}
C {ipin.sym} -400 160 0 0 {name=p_enc_n lab=enc_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP model=cap_mim_m3_1 W=29.14 L=29.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_ap}
T {Bank A tunes every band; its span sets the overlap of bands 0000 to 0011 at ss_cold} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RAP W=0.35 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vtune}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=gate_ap}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MAP0 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l6 lab=lvl0}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=gate_ap}
C {lab_pin.sym} 420 170 0 0 {name=l8 lab=lvl0}
C {lab_pin.sym} 420 200 0 0 {name=l9 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 200 0 0 {name=MAP1 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 230 0 0 {name=l10 lab=lvl1}
C {lab_pin.sym} 530 200 0 0 {name=l11 lab=gate_ap}
C {lab_pin.sym} 570 170 0 0 {name=l12 lab=lvl1}
C {lab_pin.sym} 570 200 0 0 {name=l13 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MAP2 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l14 lab=lvl2}
C {lab_pin.sym} 680 200 0 0 {name=l15 lab=gate_ap}
C {lab_pin.sym} 720 170 0 0 {name=l16 lab=lvl2}
C {lab_pin.sym} 720 200 0 0 {name=l17 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 200 0 0 {name=MAP3 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 230 0 0 {name=l18 lab=lvl3}
C {lab_pin.sym} 830 200 0 0 {name=l19 lab=gate_ap}
C {lab_pin.sym} 870 170 0 0 {name=l20 lab=lvl3}
C {lab_pin.sym} 870 200 0 0 {name=l21 lab=lvl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CAN model=cap_mim_m3_1 W=29.14 L=29.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l22 lab=tankn}
C {lab_pin.sym} 0 530 0 0 {name=l23 lab=gate_an}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RAN W=0.35 L=1.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=l24 lab=vtune}
C {lab_pin.sym} 200 530 0 0 {name=l25 lab=gate_an}
C {lab_pin.sym} 180 500 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MAN0 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l27 lab=lvl0}
C {lab_pin.sym} 380 700 0 0 {name=l28 lab=gate_an}
C {lab_pin.sym} 420 670 0 0 {name=l29 lab=lvl0}
C {lab_pin.sym} 420 700 0 0 {name=l30 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 700 0 0 {name=MAN1 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 730 0 0 {name=l31 lab=lvl1}
C {lab_pin.sym} 530 700 0 0 {name=l32 lab=gate_an}
C {lab_pin.sym} 570 670 0 0 {name=l33 lab=lvl1}
C {lab_pin.sym} 570 700 0 0 {name=l34 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=MAN2 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l35 lab=lvl2}
C {lab_pin.sym} 680 700 0 0 {name=l36 lab=gate_an}
C {lab_pin.sym} 720 670 0 0 {name=l37 lab=lvl2}
C {lab_pin.sym} 720 700 0 0 {name=l38 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 700 0 0 {name=MAN3 L=0.35 W=52.3 nf=8 ad=7.584 as=9.479 pd=54.62 ps=68.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 730 0 0 {name=l39 lab=lvl3}
C {lab_pin.sym} 830 700 0 0 {name=l40 lab=gate_an}
C {lab_pin.sym} 870 670 0 0 {name=l41 lab=lvl3}
C {lab_pin.sym} 870 700 0 0 {name=l42 lab=lvl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CBP model=cap_mim_m3_1 W=14.57 L=14.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=tankp}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=gate_bp}
T {Bank B, 45 fF/V, tuned only with enb high} 1260 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RBP W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l45 lab=tune_b}
C {lab_pin.sym} 1400 30 0 0 {name=l46 lab=gate_bp}
C {lab_pin.sym} 1380 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MBP0 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l48 lab=lvl0}
C {lab_pin.sym} 1580 200 0 0 {name=l49 lab=gate_bp}
C {lab_pin.sym} 1620 170 0 0 {name=l50 lab=lvl0}
C {lab_pin.sym} 1620 200 0 0 {name=l51 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 200 0 0 {name=MBP1 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=l52 lab=lvl1}
C {lab_pin.sym} 1730 200 0 0 {name=l53 lab=gate_bp}
C {lab_pin.sym} 1770 170 0 0 {name=l54 lab=lvl1}
C {lab_pin.sym} 1770 200 0 0 {name=l55 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 200 0 0 {name=MBP2 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l56 lab=lvl2}
C {lab_pin.sym} 1880 200 0 0 {name=l57 lab=gate_bp}
C {lab_pin.sym} 1920 170 0 0 {name=l58 lab=lvl2}
C {lab_pin.sym} 1920 200 0 0 {name=l59 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 200 0 0 {name=MBP3 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 230 0 0 {name=l60 lab=lvl3}
C {lab_pin.sym} 2030 200 0 0 {name=l61 lab=gate_bp}
C {lab_pin.sym} 2070 170 0 0 {name=l62 lab=lvl3}
C {lab_pin.sym} 2070 200 0 0 {name=l63 lab=lvl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CBN model=cap_mim_m3_1 W=14.57 L=14.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l64 lab=tankn}
C {lab_pin.sym} 1200 530 0 0 {name=l65 lab=gate_bn}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RBN W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l66 lab=tune_b}
C {lab_pin.sym} 1400 530 0 0 {name=l67 lab=gate_bn}
C {lab_pin.sym} 1380 500 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=MBN0 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l69 lab=lvl0}
C {lab_pin.sym} 1580 700 0 0 {name=l70 lab=gate_bn}
C {lab_pin.sym} 1620 670 0 0 {name=l71 lab=lvl0}
C {lab_pin.sym} 1620 700 0 0 {name=l72 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 700 0 0 {name=MBN1 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 730 0 0 {name=l73 lab=lvl1}
C {lab_pin.sym} 1730 700 0 0 {name=l74 lab=gate_bn}
C {lab_pin.sym} 1770 670 0 0 {name=l75 lab=lvl1}
C {lab_pin.sym} 1770 700 0 0 {name=l76 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 700 0 0 {name=MBN2 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 730 0 0 {name=l77 lab=lvl2}
C {lab_pin.sym} 1880 700 0 0 {name=l78 lab=gate_bn}
C {lab_pin.sym} 1920 670 0 0 {name=l79 lab=lvl2}
C {lab_pin.sym} 1920 700 0 0 {name=l80 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 700 0 0 {name=MBN3 L=0.35 W=12.8 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 730 0 0 {name=l81 lab=lvl3}
C {lab_pin.sym} 2030 700 0 0 {name=l82 lab=gate_bn}
C {lab_pin.sym} 2070 670 0 0 {name=l83 lab=lvl3}
C {lab_pin.sym} 2070 700 0 0 {name=l84 lab=lvl3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MTB1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l85 lab=vtune}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1220 1030 0 0 {name=l87 lab=tune_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l88 lab=vss}
T {Transmission gates hold a disabled bank at mid-rail, so enabling it changes the slope only} 1260 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1000 0 0 {name=MTB2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1030 0 0 {name=l89 lab=tune_b}
C {lab_pin.sym} 1330 1000 0 0 {name=l90 lab=enb_n}
C {lab_pin.sym} 1370 970 0 0 {name=l91 lab=vtune}
C {lab_pin.sym} 1370 1000 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MTB3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l93 lab=mid}
C {lab_pin.sym} 1480 1000 0 0 {name=l94 lab=enb_n}
C {lab_pin.sym} 1520 1030 0 0 {name=l95 lab=tune_b}
C {lab_pin.sym} 1520 1000 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1000 0 0 {name=MTB4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 1030 0 0 {name=l97 lab=tune_b}
C {lab_pin.sym} 1630 1000 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 1670 970 0 0 {name=l99 lab=mid}
C {lab_pin.sym} 1670 1000 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CCP model=cap_mim_m3_1 W=10.6 L=10.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l101 lab=tankp}
C {lab_pin.sym} 2400 30 0 0 {name=l102 lab=gate_cp}
T {Bank C, 25 fF/V, tuned only with enc high} 2460 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RCP W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l103 lab=tune_c}
C {lab_pin.sym} 2600 30 0 0 {name=l104 lab=gate_cp}
C {lab_pin.sym} 2580 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 200 0 0 {name=MCP0 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l106 lab=lvl0}
C {lab_pin.sym} 2780 200 0 0 {name=l107 lab=gate_cp}
C {lab_pin.sym} 2820 170 0 0 {name=l108 lab=lvl0}
C {lab_pin.sym} 2820 200 0 0 {name=l109 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 200 0 0 {name=MCP1 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 230 0 0 {name=l110 lab=lvl1}
C {lab_pin.sym} 2930 200 0 0 {name=l111 lab=gate_cp}
C {lab_pin.sym} 2970 170 0 0 {name=l112 lab=lvl1}
C {lab_pin.sym} 2970 200 0 0 {name=l113 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 200 0 0 {name=MCP2 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 230 0 0 {name=l114 lab=lvl2}
C {lab_pin.sym} 3080 200 0 0 {name=l115 lab=gate_cp}
C {lab_pin.sym} 3120 170 0 0 {name=l116 lab=lvl2}
C {lab_pin.sym} 3120 200 0 0 {name=l117 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3250 200 0 0 {name=MCP3 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3270 230 0 0 {name=l118 lab=lvl3}
C {lab_pin.sym} 3230 200 0 0 {name=l119 lab=gate_cp}
C {lab_pin.sym} 3270 170 0 0 {name=l120 lab=lvl3}
C {lab_pin.sym} 3270 200 0 0 {name=l121 lab=lvl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=CCN model=cap_mim_m3_1 W=10.6 L=10.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l122 lab=tankn}
C {lab_pin.sym} 2400 530 0 0 {name=l123 lab=gate_cn}
C {sky130_fd_pr/res_high_po.sym} 2600 500 0 0 {name=RCN W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 470 0 0 {name=l124 lab=tune_c}
C {lab_pin.sym} 2600 530 0 0 {name=l125 lab=gate_cn}
C {lab_pin.sym} 2580 500 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 700 0 0 {name=MCN0 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 730 0 0 {name=l127 lab=lvl0}
C {lab_pin.sym} 2780 700 0 0 {name=l128 lab=gate_cn}
C {lab_pin.sym} 2820 670 0 0 {name=l129 lab=lvl0}
C {lab_pin.sym} 2820 700 0 0 {name=l130 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2950 700 0 0 {name=MCN1 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2970 730 0 0 {name=l131 lab=lvl1}
C {lab_pin.sym} 2930 700 0 0 {name=l132 lab=gate_cn}
C {lab_pin.sym} 2970 670 0 0 {name=l133 lab=lvl1}
C {lab_pin.sym} 2970 700 0 0 {name=l134 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 700 0 0 {name=MCN2 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 730 0 0 {name=l135 lab=lvl2}
C {lab_pin.sym} 3080 700 0 0 {name=l136 lab=gate_cn}
C {lab_pin.sym} 3120 670 0 0 {name=l137 lab=lvl2}
C {lab_pin.sym} 3120 700 0 0 {name=l138 lab=lvl3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3250 700 0 0 {name=MCN3 L=0.35 W=6.84 nf=2 ad=0.992 as=1.984 pd=7.42 ps=14.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3270 730 0 0 {name=l139 lab=lvl3}
C {lab_pin.sym} 3230 700 0 0 {name=l140 lab=gate_cn}
C {lab_pin.sym} 3270 670 0 0 {name=l141 lab=lvl3}
C {lab_pin.sym} 3270 700 0 0 {name=l142 lab=lvl3}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MTC1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l143 lab=vtune}
C {lab_pin.sym} 2380 1000 0 0 {name=l144 lab=enc}
C {lab_pin.sym} 2420 1030 0 0 {name=l145 lab=tune_c}
C {lab_pin.sym} 2420 1000 0 0 {name=l146 lab=vss}
T {Transmission gates hold a disabled bank at mid-rail, so enabling it changes the slope only} 2460 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2550 1000 0 0 {name=MTC2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 1030 0 0 {name=l147 lab=tune_c}
C {lab_pin.sym} 2530 1000 0 0 {name=l148 lab=enc_n}
C {lab_pin.sym} 2570 970 0 0 {name=l149 lab=vtune}
C {lab_pin.sym} 2570 1000 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MTC3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l151 lab=mid}
C {lab_pin.sym} 2680 1000 0 0 {name=l152 lab=enc_n}
C {lab_pin.sym} 2720 1030 0 0 {name=l153 lab=tune_c}
C {lab_pin.sym} 2720 1000 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2850 1000 0 0 {name=MTC4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 1030 0 0 {name=l155 lab=tune_c}
C {lab_pin.sym} 2830 1000 0 0 {name=l156 lab=enc}
C {lab_pin.sym} 2870 970 0 0 {name=l157 lab=mid}
C {lab_pin.sym} 2870 1000 0 0 {name=l158 lab=vdd}
T {Slices: L 0.35 um for the lowest threshold. Source and drain on the levels, every well on lvl3, so no slice reaches accumulation below the top level} -40 -200 0 0 0.25 0.25 {}
