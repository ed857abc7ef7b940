v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_bias.sch  Tail mirror, levels and power-down precharge
------------------------------------------------------------} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 90 0 0 {name=p4 lab=pd}
C {opin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 150 0 0 {name=p6 lab=mid}
C {opin.sym} -300 180 0 0 {name=p7 lab=lvl0}
C {opin.sym} -300 210 0 0 {name=p8 lab=lvl1}
C {opin.sym} -300 240 0 0 {name=p9 lab=lvl2}
C {opin.sym} -300 270 0 0 {name=p10 lab=lvl3}
C {opin.sym} -300 300 0 0 {name=p11 lab=voff}
T {Control and precharge window} 240 80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mpdin L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l1 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 320 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {light load} 345 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=Mpdip L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 230 0 0 {name=l6 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 640 200 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1020 200 0 0 {name=Rwin W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 170 0 0 {name=l9 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1020 230 0 0 {name=l10 sig_type=std_logic lab=win_rc}
C {lab_pin.sym} 1000 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {50k with Cwin sets an 8 ns window} 1065 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 200 0 0 {name=Cwin model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l12 sig_type=std_logic lab=win_rc}
C {lab_pin.sym} 1380 230 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.24 pF} 1425 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=Mwrin L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l14 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 1760 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l16 sig_type=std_logic lab=win_rc}
C {lab_pin.sym} 1760 200 0 0 {name=l17 sig_type=std_logic lab=vss}
T {slow input, short crowbar current only} 1785 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mwrip L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 230 0 0 {name=l19 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 2080 200 0 0 {name=l20 sig_type=std_logic lab=win_rc}
C {lab_pin.sym} 2120 200 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 200 0 0 {name=Mwinna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 0 {name=l22 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 2480 230 0 0 {name=l23 sig_type=std_logic lab=mwin_stack}
C {lab_pin.sym} 2440 200 0 0 {name=l24 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2480 200 0 0 {name=l25 sig_type=std_logic lab=vss}
T {level window, active low} 2505 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 200 0 0 {name=Mwinnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 170 0 0 {name=l26 sig_type=std_logic lab=mwin_stack}
C {lab_pin.sym} 2840 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 200 0 0 {name=l28 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 2840 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 460 0 0 {name=Mwinpa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 490 0 0 {name=l31 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 280 460 0 0 {name=l32 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 320 460 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 460 0 0 {name=Mwinpb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 490 0 0 {name=l35 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 640 460 0 0 {name=l36 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 680 460 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 460 0 0 {name=Mrunna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l46 sig_type=std_logic lab=run}
C {lab_pin.sym} 1760 490 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l48 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1760 460 0 0 {name=l49 sig_type=std_logic lab=vss}
T {ibias to the filter after the window} 1785 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=Mrunnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l50 sig_type=std_logic lab=run}
C {lab_pin.sym} 2120 490 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 460 0 0 {name=l52 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2120 460 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 460 0 0 {name=Mrunpa L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 430 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 490 0 0 {name=l55 sig_type=std_logic lab=mrun_stack}
C {lab_pin.sym} 2440 460 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2480 460 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2820 460 0 0 {name=Mrunpb L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 430 0 0 {name=l58 sig_type=std_logic lab=mrun_stack}
C {lab_pin.sym} 2840 490 0 0 {name=l59 sig_type=std_logic lab=run}
C {lab_pin.sym} 2800 460 0 0 {name=l60 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2840 460 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=Mrnin L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l62 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 320 750 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l64 sig_type=std_logic lab=run}
C {lab_pin.sym} 320 720 0 0 {name=l65 sig_type=std_logic lab=vss}
T {light load} 345 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 0 0 {name=Mrnip L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 690 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 750 0 0 {name=l67 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 640 720 0 0 {name=l68 sig_type=std_logic lab=run}
C {lab_pin.sym} 680 720 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {Reference diode and filter} 240 860 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 980 0 0 {name=Msin L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1010 0 0 {name=l71 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 280 980 0 0 {name=l72 sig_type=std_logic lab=run}
C {lab_pin.sym} 320 980 0 0 {name=l73 sig_type=std_logic lab=vss}
T {ibias switch, low Vt for ss at 1.62 V} 345 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 980 0 0 {name=Msip L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l74 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 680 1010 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 980 0 0 {name=l76 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 680 980 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {ibias switch, L 0.25 for leakage} 705 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 980 0 0 {name=Md L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l78 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1040 1010 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 980 0 0 {name=l80 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1040 980 0 0 {name=l81 sig_type=std_logic lab=vss}
T {1/80 of the 400/0.5 tail} 1065 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 980 0 0 {name=Mcd L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 950 0 0 {name=l82 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1400 1010 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 980 0 0 {name=l84 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 980 0 0 {name=l85 sig_type=std_logic lab=vss}
T {holds ndiode in power-down} 1425 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 980 0 0 {name=Rf W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 950 0 0 {name=l86 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 1740 1010 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 980 0 0 {name=l88 sig_type=std_logic lab=vss}
T {2 kOhm, 8 ns with the tail gate} 1785 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 980 0 0 {name=Cf model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 950 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 1010 0 0 {name=l90 sig_type=std_logic lab=vss}
T {0.45 pF filter cap} 2145 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 980 0 0 {name=Mcv L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 950 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2480 1010 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 980 0 0 {name=l93 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2480 980 0 0 {name=l94 sig_type=std_logic lab=vss}
T {tail gate clamp} 2505 1020 0 0 0.2 0.2 {}
T {Tail gate precharge} 240 1120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1240 0 0 {name=Mswn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1210 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 1270 0 0 {name=l96 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 280 1240 0 0 {name=l97 sig_type=std_logic lab=twin}
C {lab_pin.sym} 320 1240 0 0 {name=l98 sig_type=std_logic lab=vss}
T {steers ibias in the window} 345 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1240 0 0 {name=Mswp L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1210 0 0 {name=l99 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 680 1270 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 1240 0 0 {name=l101 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 680 1240 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {steers ibias in the window} 705 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1240 0 0 {name=Mdw L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l103 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 1040 1270 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1240 0 0 {name=l105 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 1040 1240 0 0 {name=l106 sig_type=std_logic lab=vss}
T {same as Md, off the filter} 1065 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1240 0 0 {name=Mcw L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1210 0 0 {name=l107 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 1400 1270 0 0 {name=l108 sig_type=std_logic lab=mcw_stack}
C {lab_pin.sym} 1360 1240 0 0 {name=l109 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 1400 1240 0 0 {name=l110 sig_type=std_logic lab=vss}
T {holds nwin outside the window} 1425 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1240 0 0 {name=Mref L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1210 0 0 {name=l111 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1760 1270 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1240 0 0 {name=l113 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 1760 1240 0 0 {name=l114 sig_type=std_logic lab=vss}
T {4x reference, 200 uA in the window} 1785 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1240 0 0 {name=Mrefs L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 1270 0 0 {name=l116 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2080 1240 0 0 {name=l117 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2120 1240 0 0 {name=l118 sig_type=std_logic lab=vss}
T {on only in the window} 2145 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1240 0 0 {name=Mpb L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1210 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 1270 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2440 1240 0 0 {name=l121 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2480 1240 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {wide for headroom at ss, 1.62 V} 2505 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1240 0 0 {name=Mpbu L=0.25 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 1210 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 1270 0 0 {name=l124 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2800 1240 0 0 {name=l125 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2840 1240 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {turns Mpc off before npd opens} 2865 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=Mpc L=0.5 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1530 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 1500 0 0 {name=l129 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 1500 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {5x Mpb, 1 mA precharge} 345 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1500 0 0 {name=Mpd L=0.5 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 1530 0 0 {name=l132 sig_type=std_logic lab=npd}
C {lab_pin.sym} 640 1500 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 1500 0 0 {name=l134 sig_type=std_logic lab=vss}
T {24x Md, precharges low to offset the turn-off kick} 705 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1500 0 0 {name=Mpds L=0.15 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l135 sig_type=std_logic lab=npd}
C {lab_pin.sym} 1040 1530 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1500 0 0 {name=l137 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1040 1500 0 0 {name=l138 sig_type=std_logic lab=vss}
T {25 mV drop at 1 mA} 1065 1540 0 0 0.2 0.2 {}
T {Mid-rail and level string} 240 1640 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1760 0 0 {name=Mh L=0.25 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1790 0 0 {name=l140 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 280 1760 0 0 {name=l141 sig_type=std_logic lab=deep}
C {lab_pin.sym} 320 1760 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {string header, under 5 mV drop} 345 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 1760 0 0 {name=Rs1 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1730 0 0 {name=l501 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 660 1790 0 0 {name=l502 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1760 0 0 {name=l503 sig_type=std_logic lab=vss}
T {Tap string, 24 units. Apart from mid, so the disabled banks' gates cannot pull the levels at wake-up} 705 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1760 0 0 {name=Rs2 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1730 0 0 {name=l504 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1020 1790 0 0 {name=l505 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1000 1760 0 0 {name=l506 sig_type=std_logic lab=vss}
T {5 units, one level step} 1065 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 1760 0 0 {name=Rs3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 1730 0 0 {name=l507 sig_type=std_logic lab=tapm}
C {lab_pin.sym} 1380 1790 0 0 {name=l508 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1360 1760 0 0 {name=l509 sig_type=std_logic lab=vss}
T {3 units} 1425 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 1760 0 0 {name=Rs4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 1730 0 0 {name=l510 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1740 1790 0 0 {name=l511 sig_type=std_logic lab=tapm}
C {lab_pin.sym} 1720 1760 0 0 {name=l512 sig_type=std_logic lab=vss}
T {2 units} 1785 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1760 0 0 {name=Rs5 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1730 0 0 {name=l513 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2100 1790 0 0 {name=l514 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2080 1760 0 0 {name=l515 sig_type=std_logic lab=vss}
T {5 units, one level step} 2145 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2460 1760 0 0 {name=Rs6 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2460 1730 0 0 {name=l516 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 2460 1790 0 0 {name=l517 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2440 1760 0 0 {name=l518 sig_type=std_logic lab=vss}
T {5 units} 2505 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2020 0 0 {name=Cmid model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1990 0 0 {name=l179 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2100 2050 0 0 {name=l180 sig_type=std_logic lab=vss}
T {60 fF, taps settle inside the window} 2145 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2020 0 0 {name=Mcm L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1990 0 0 {name=l181 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2480 2050 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2020 0 0 {name=l183 sig_type=std_logic lab=deep}
C {lab_pin.sym} 2480 2020 0 0 {name=l184 sig_type=std_logic lab=vss}
T {clamp} 2505 2060 0 0 0.2 0.2 {}
T {voff follower} 240 2160 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 300 2280 0 0 {name=Rva W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2250 0 0 {name=l185 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 300 2310 0 0 {name=l186 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 280 2280 0 0 {name=l187 sig_type=std_logic lab=vss}
T {with Rvb sets voff near 0.85 (vdd - Vgs)} 345 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 2280 0 0 {name=Mvr L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 2250 0 0 {name=l188 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 680 2310 0 0 {name=l189 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 640 2280 0 0 {name=l190 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 680 2280 0 0 {name=l191 sig_type=std_logic lab=vss}
T {replica of Mvf at 1/4 the current density} 705 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 2280 0 0 {name=Rvb W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 2250 0 0 {name=l192 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1020 2310 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2280 0 0 {name=l194 sig_type=std_logic lab=vss}
T {175 kOhm, about 6 uA} 1065 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 2280 0 0 {name=Mvf L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 2250 0 0 {name=l195 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1400 2310 0 0 {name=l196 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1360 2280 0 0 {name=l197 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1400 2280 0 0 {name=l198 sig_type=std_logic lab=vss}
T {sources the off-line charge} 1425 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 2280 0 0 {name=Rvl W=0.35 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 2250 0 0 {name=l199 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1740 2310 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2280 0 0 {name=l201 sig_type=std_logic lab=vss}
T {175 kOhm quiescent pull-down} 1785 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2280 0 0 {name=Cvoff model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2250 0 0 {name=l202 sig_type=std_logic lab=voff}
C {lab_pin.sym} 2100 2310 0 0 {name=l203 sig_type=std_logic lab=vss}
T {0.24 pF reservoir for code changes} 2145 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 2280 0 0 {name=Mco L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2250 0 0 {name=l204 sig_type=std_logic lab=voff}
C {lab_pin.sym} 2480 2310 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2280 0 0 {name=l206 sig_type=std_logic lab=deep}
C {lab_pin.sym} 2480 2280 0 0 {name=l207 sig_type=std_logic lab=vss}
T {clamp} 2505 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 2280 0 0 {name=Mcg L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 2250 0 0 {name=l208 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 2840 2310 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 2280 0 0 {name=l210 sig_type=std_logic lab=deep}
C {lab_pin.sym} 2840 2280 0 0 {name=l211 sig_type=std_logic lab=vss}
T {clamp} 2865 2320 0 0 0.2 0.2 {}
T {Slice levels} 240 2420 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2540 0 0 {name=Mf0 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2510 0 0 {name=l212 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 320 2570 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2540 0 0 {name=l214 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 320 2540 0 0 {name=l215 sig_type=std_logic lab=lvl3}
T {replica of a slice, well on lvl3 as theirs} 345 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 2540 0 0 {name=Ms0 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2510 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2570 0 0 {name=l302 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 640 2540 0 0 {name=l303 sig_type=std_logic lab=plev}
C {lab_pin.sym} 680 2540 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {10 uA source, equal in every level so the steps stay equal} 705 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2540 0 0 {name=Mlp0 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2510 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 2570 0 0 {name=l220 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 1000 2540 0 0 {name=l221 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 1040 2540 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {precharge to vdd in the window} 1065 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2540 0 0 {name=Mlc0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2510 0 0 {name=l223 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 1400 2570 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2540 0 0 {name=l225 sig_type=std_logic lab=deep}
C {lab_pin.sym} 1400 2540 0 0 {name=l226 sig_type=std_logic lab=vss}
T {clamp} 1425 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2540 0 0 {name=Cl0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 2510 0 0 {name=l227 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 1740 2570 0 0 {name=l228 sig_type=std_logic lab=vss}
T {1 pF second-harmonic bypass} 1785 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2540 0 0 {name=Mf1 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2510 0 0 {name=l229 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 2120 2570 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2540 0 0 {name=l231 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2120 2540 0 0 {name=l232 sig_type=std_logic lab=lvl3}
T {replica of a slice, well on lvl3 as theirs} 2145 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 2540 0 0 {name=Ms1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2510 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 2570 0 0 {name=l306 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 2440 2540 0 0 {name=l307 sig_type=std_logic lab=plev}
C {lab_pin.sym} 2480 2540 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {10 uA source, equal in every level so the steps stay equal} 2505 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 2540 0 0 {name=Mlp1 L=0.25 W=24 nf=4 ad=3.48 as=4.35 pd=27.16 ps=33.95 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 2510 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 2570 0 0 {name=l237 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 2800 2540 0 0 {name=l238 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 2840 2540 0 0 {name=l239 sig_type=std_logic lab=vdd}
T {precharge to vdd in the window} 2865 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2800 0 0 {name=Mlc1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=l240 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 320 2830 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l242 sig_type=std_logic lab=deep}
C {lab_pin.sym} 320 2800 0 0 {name=l243 sig_type=std_logic lab=vss}
T {clamp} 345 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 2800 0 0 {name=Cl1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 2770 0 0 {name=l244 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 660 2830 0 0 {name=l245 sig_type=std_logic lab=vss}
T {2.6 pF second-harmonic bypass} 705 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 2800 0 0 {name=Mf2 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 0 {name=l246 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 1040 2830 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2800 0 0 {name=l248 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1040 2800 0 0 {name=l249 sig_type=std_logic lab=lvl3}
T {replica of a slice, well on lvl3 as theirs} 1065 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2800 0 0 {name=Ms2 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2830 0 0 {name=l310 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 1360 2800 0 0 {name=l311 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1400 2800 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {10 uA source, equal in every level so the steps stay equal} 1425 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2800 0 0 {name=Mlp2 L=0.25 W=36 nf=6 ad=5.22 as=6.09 pd=37.74 ps=44.03 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 2770 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2830 0 0 {name=l254 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 1720 2800 0 0 {name=l255 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 1760 2800 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {precharge to vdd in the window} 1785 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=Mlc2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 0 {name=l257 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 2120 2830 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2800 0 0 {name=l259 sig_type=std_logic lab=deep}
C {lab_pin.sym} 2120 2800 0 0 {name=l260 sig_type=std_logic lab=vss}
T {clamp} 2145 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 2800 0 0 {name=Cl2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 2770 0 0 {name=l261 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 2460 2830 0 0 {name=l262 sig_type=std_logic lab=vss}
T {3.9 pF, lvl2 slices carry the most ripple at the top of VTUNE} 2505 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 2800 0 0 {name=Mf3 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2840 2770 0 0 {name=l263 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 2840 2830 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 2800 0 0 {name=l265 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2840 2800 0 0 {name=l266 sig_type=std_logic lab=lvl3}
T {replica of a slice, well on lvl3 as theirs} 2865 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3060 0 0 {name=Ms3 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3030 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3090 0 0 {name=l314 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 280 3060 0 0 {name=l315 sig_type=std_logic lab=plev}
C {lab_pin.sym} 320 3060 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {10 uA source, equal in every level so the steps stay equal} 345 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3060 0 0 {name=Mlp3 L=0.25 W=36 nf=6 ad=5.22 as=6.09 pd=37.74 ps=44.03 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3030 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3090 0 0 {name=l271 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 640 3060 0 0 {name=l272 sig_type=std_logic lab=win_n}
C {lab_pin.sym} 680 3060 0 0 {name=l273 sig_type=std_logic lab=vdd}
T {precharge to vdd in the window} 705 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3060 0 0 {name=Mlc3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3030 0 0 {name=l274 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 1040 3090 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 3060 0 0 {name=l276 sig_type=std_logic lab=deep}
C {lab_pin.sym} 1040 3060 0 0 {name=l277 sig_type=std_logic lab=vss}
T {clamp} 1065 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 3060 0 0 {name=Cl3 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 3030 0 0 {name=l278 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 1380 3090 0 0 {name=l279 sig_type=std_logic lab=vss}
T {3.9 pF, the wells of every slice ride on lvl3} 1425 3100 0 0 0.2 0.2 {}
T {Level current reference} 240 3200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3320 0 0 {name=Mlr L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3290 0 0 {name=l401 sig_type=std_logic lab=plev}
C {lab_pin.sym} 320 3350 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3320 0 0 {name=l403 sig_type=std_logic lab=ndiode}
C {lab_pin.sym} 320 3320 0 0 {name=l404 sig_type=std_logic lab=vss}
T {1/5 of Md, 10 uA} 345 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 3320 0 0 {name=Mlpd L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3290 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 3350 0 0 {name=l406 sig_type=std_logic lab=plev}
C {lab_pin.sym} 640 3320 0 0 {name=l407 sig_type=std_logic lab=plev}
C {lab_pin.sym} 680 3320 0 0 {name=l408 sig_type=std_logic lab=vdd}
T {diode of the level sources} 705 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2020 0 0 {name=Rm1 W=1.41 L=84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1990 0 0 {name=l601 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 2050 0 0 {name=l602 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2020 0 0 {name=l603 sig_type=std_logic lab=vss}
T {mid divider, 21 kOhm a side puts mid behind 10 kOhm} 345 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 2020 0 0 {name=Rm2 W=1.41 L=84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 1990 0 0 {name=l604 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 660 2050 0 0 {name=l605 sig_type=std_logic lab=mid}
C {lab_pin.sym} 640 2020 0 0 {name=l606 sig_type=std_logic lab=vss}
T {Tail window and deep power-down} 240 3460 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 300 3580 0 0 {name=Rtw W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3550 0 0 {name=l1001 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 300 3610 0 0 {name=l1002 sig_type=std_logic lab=twin_rc}
C {lab_pin.sym} 280 3580 0 0 {name=l1003 sig_type=std_logic lab=vss}
T {same RC as the level window} 345 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 3580 0 0 {name=Ctw model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 3550 0 0 {name=l1004 sig_type=std_logic lab=twin_rc}
C {lab_pin.sym} 660 3610 0 0 {name=l1005 sig_type=std_logic lab=vss}
T {0.24 pF} 705 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3580 0 0 {name=Mtwc L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3550 0 0 {name=l1006 sig_type=std_logic lab=twin_rc}
C {lab_pin.sym} 1040 3610 0 0 {name=l1007 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 3580 0 0 {name=l1008 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 3580 0 0 {name=l1009 sig_type=std_logic lab=vss}
T {empties twin_rc in any pd pulse, so every release fires the tail window} 1065 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3580 0 0 {name=Mtrin L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3550 0 0 {name=l1010 sig_type=std_logic lab=twin_rc_n}
C {lab_pin.sym} 1400 3610 0 0 {name=l1011 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 3580 0 0 {name=l1012 sig_type=std_logic lab=twin_rc}
C {lab_pin.sym} 1400 3580 0 0 {name=l1013 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 3580 0 0 {name=Mtrip L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3550 0 0 {name=l1014 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 3610 0 0 {name=l1015 sig_type=std_logic lab=twin_rc_n}
C {lab_pin.sym} 1720 3580 0 0 {name=l1016 sig_type=std_logic lab=twin_rc}
C {lab_pin.sym} 1760 3580 0 0 {name=l1017 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3580 0 0 {name=Mtwna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3550 0 0 {name=l1018 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 2120 3610 0 0 {name=l1019 sig_type=std_logic lab=mtwin_stack}
C {lab_pin.sym} 2080 3580 0 0 {name=l1020 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2120 3580 0 0 {name=l1021 sig_type=std_logic lab=vss}
T {tail window, active low} 2145 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 3580 0 0 {name=Mtwnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3550 0 0 {name=l1022 sig_type=std_logic lab=mtwin_stack}
C {lab_pin.sym} 2480 3610 0 0 {name=l1023 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 3580 0 0 {name=l1024 sig_type=std_logic lab=twin_rc_n}
C {lab_pin.sym} 2480 3580 0 0 {name=l1025 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2820 3580 0 0 {name=Mtwpa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 3550 0 0 {name=l1026 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 3610 0 0 {name=l1027 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 2800 3580 0 0 {name=l1028 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 3580 0 0 {name=l1029 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3840 0 0 {name=Mtwpb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3810 0 0 {name=l1030 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3870 0 0 {name=l1031 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 280 3840 0 0 {name=l1032 sig_type=std_logic lab=twin_rc_n}
C {lab_pin.sym} 320 3840 0 0 {name=l1033 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 3840 0 0 {name=Mtnin L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 3810 0 0 {name=l1034 sig_type=std_logic lab=twin}
C {lab_pin.sym} 680 3870 0 0 {name=l1035 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 3840 0 0 {name=l1036 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 680 3840 0 0 {name=l1037 sig_type=std_logic lab=vss}
T {drives the tail window switches} 705 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3840 0 0 {name=Mtnip L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3810 0 0 {name=l1038 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 3870 0 0 {name=l1039 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1000 3840 0 0 {name=l1040 sig_type=std_logic lab=twin_n}
C {lab_pin.sym} 1040 3840 0 0 {name=l1041 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3840 0 0 {name=Mdna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3810 0 0 {name=l1042 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 1400 3870 0 0 {name=l1043 sig_type=std_logic lab=mdeep_stack}
C {lab_pin.sym} 1360 3840 0 0 {name=l1044 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 3840 0 0 {name=l1045 sig_type=std_logic lab=vss}
T {deep once win_rc has run down, the only case that fires the level window} 1425 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 3840 0 0 {name=Mdnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 3810 0 0 {name=l1046 sig_type=std_logic lab=mdeep_stack}
C {lab_pin.sym} 1760 3870 0 0 {name=l1047 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 3840 0 0 {name=l1048 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 1760 3840 0 0 {name=l1049 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3840 0 0 {name=Mdpa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3810 0 0 {name=l1050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3870 0 0 {name=l1051 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 2080 3840 0 0 {name=l1052 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 3840 0 0 {name=l1053 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 3840 0 0 {name=Mdpb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 3810 0 0 {name=l1054 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 3870 0 0 {name=l1055 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 2440 3840 0 0 {name=l1056 sig_type=std_logic lab=win_rc_n}
C {lab_pin.sym} 2480 3840 0 0 {name=l1057 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2820 3840 0 0 {name=Mdin L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 3810 0 0 {name=l1058 sig_type=std_logic lab=deep}
C {lab_pin.sym} 2840 3870 0 0 {name=l1059 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 3840 0 0 {name=l1060 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 2840 3840 0 0 {name=l1061 sig_type=std_logic lab=vss}
T {string header and level clamps} 2865 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 4100 0 0 {name=Mdip L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4070 0 0 {name=l1062 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 4130 0 0 {name=l1063 sig_type=std_logic lab=deep}
C {lab_pin.sym} 280 4100 0 0 {name=l1064 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 320 4100 0 0 {name=l1065 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 4100 0 0 {name=Msna L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 4070 0 0 {name=l1101 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 680 4130 0 0 {name=l1102 sig_type=std_logic lab=mshort_stack}
C {lab_pin.sym} 640 4100 0 0 {name=l1103 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 4100 0 0 {name=l1104 sig_type=std_logic lab=vss}
T {short_n, low in a short power-down before deep} 705 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 4100 0 0 {name=Msnb L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 4070 0 0 {name=l1105 sig_type=std_logic lab=mshort_stack}
C {lab_pin.sym} 1040 4130 0 0 {name=l1106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 4100 0 0 {name=l1107 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 1040 4100 0 0 {name=l1108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4100 0 0 {name=Mspa L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 4070 0 0 {name=l1109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 4130 0 0 {name=l1110 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 1360 4100 0 0 {name=l1111 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 4100 0 0 {name=l1112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 4100 0 0 {name=Mspb L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 4070 0 0 {name=l1113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 4130 0 0 {name=l1114 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 1720 4100 0 0 {name=l1115 sig_type=std_logic lab=deep_n}
C {lab_pin.sym} 1760 4100 0 0 {name=l1116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 4360 0 0 {name=Mstin L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 4330 0 0 {name=l1133 sig_type=std_logic lab=short}
C {lab_pin.sym} 680 4390 0 0 {name=l1134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 4360 0 0 {name=l1135 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 680 4360 0 0 {name=l1136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 4360 0 0 {name=Mstip L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 4330 0 0 {name=l1137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 4390 0 0 {name=l1138 sig_type=std_logic lab=short}
C {lab_pin.sym} 1000 4360 0 0 {name=l1139 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 1040 4360 0 0 {name=l1140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4360 0 0 {name=Mlrw L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 4330 0 0 {name=l1141 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1400 4390 0 0 {name=l1142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 4360 0 0 {name=l1143 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 1400 4360 0 0 {name=l1144 sig_type=std_logic lab=vss}
T {level sources fed from nwin while ibias is steered there} 1425 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 4100 0 0 {name=Msw2n L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 4070 0 0 {name=l1201 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 4130 0 0 {name=l1202 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 2080 4100 0 0 {name=l1203 sig_type=std_logic lab=short}
C {lab_pin.sym} 2120 4100 0 0 {name=l1204 sig_type=std_logic lab=vss}
T {ibias to nwin in a short power-down} 2145 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 4100 0 0 {name=Msw2p L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 4070 0 0 {name=l1205 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2480 4130 0 0 {name=l1206 sig_type=std_logic lab=nwin}
C {lab_pin.sym} 2440 4100 0 0 {name=l1207 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 2480 4100 0 0 {name=l1208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2820 4100 0 0 {name=Mcw2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 4070 0 0 {name=l1209 sig_type=std_logic lab=mcw_stack}
C {lab_pin.sym} 2840 4130 0 0 {name=l1210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 4100 0 0 {name=l1211 sig_type=std_logic lab=short_n}
C {lab_pin.sym} 2840 4100 0 0 {name=l1212 sig_type=std_logic lab=vss}
T {frees nwin in a short power-down} 2865 4140 0 0 0.2 0.2 {}
