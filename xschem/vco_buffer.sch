v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_buffer.sch  Tank to CMOS clock, equal load per side
------------------------------------------------------------} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 90 0 0 {name=p4 lab=tankp}
C {ipin.sym} -300 120 0 0 {name=p5 lab=tankn}
C {opin.sym} -300 150 0 0 {name=p6 lab=clk}
T {Power-down} 240 80 0 0 0.5 0.5 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=Mh L=0.25 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 230 0 0 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 200 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {front-end header, 30 mV drop at 2 mA} 1065 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=Mcxp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1400 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 200 0 0 {name=l15 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clamp} 1425 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=Mcxn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1760 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1760 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {clamp} 1785 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mcyp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l21 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2120 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {clamp} 2145 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 200 0 0 {name=Mcyn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 0 {name=l25 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2480 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 200 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2480 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clamp} 2505 240 0 0 0.2 0.2 {}
T {Input side p} 240 340 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 460 0 0 {name=Ccp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 430 0 0 {name=l29 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 300 490 0 0 {name=l30 sig_type=std_logic lab=gp}
T {100 fF coupling, 12 fF gate behind it} 345 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 460 0 0 {name=Rbp W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 430 0 0 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 660 490 0 0 {name=l32 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 460 0 0 {name=l33 sig_type=std_logic lab=vss}
T {50 kOhm self-bias, 30 MHz high-pass} 705 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 460 0 0 {name=Mipn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 490 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 460 0 0 {name=l36 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 460 0 0 {name=l37 sig_type=std_logic lab=vss}
T {low Vt, both devices on at the trip point at ss and 1.62 V} 1065 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 460 0 0 {name=Mipp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 430 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 490 0 0 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1360 460 0 0 {name=l40 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1400 460 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {header blocks its leakage} 1425 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 460 0 0 {name=Mopn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l42 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1760 490 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l44 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1760 460 0 0 {name=l45 sig_type=std_logic lab=vss}
T {second gain stage} 1785 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 460 0 0 {name=Mopp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l46 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 490 0 0 {name=l47 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2080 460 0 0 {name=l48 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2120 460 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {Input side n} 240 600 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 720 0 0 {name=Ccn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 690 0 0 {name=l50 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 300 750 0 0 {name=l51 sig_type=std_logic lab=gn}
T {100 fF coupling, 12 fF gate behind it} 345 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 720 0 0 {name=Rbn W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 690 0 0 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} 660 750 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 720 0 0 {name=l54 sig_type=std_logic lab=vss}
T {50 kOhm self-bias, 30 MHz high-pass} 705 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 720 0 0 {name=Minn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l55 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 750 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 720 0 0 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1040 720 0 0 {name=l58 sig_type=std_logic lab=vss}
T {low Vt, both devices on at the trip point at ss and 1.62 V} 1065 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 720 0 0 {name=Minp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l59 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 750 0 0 {name=l60 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1360 720 0 0 {name=l61 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 720 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {header blocks its leakage} 1425 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 720 0 0 {name=Monn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l63 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1760 750 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 720 0 0 {name=l65 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1760 720 0 0 {name=l66 sig_type=std_logic lab=vss}
T {second gain stage} 1785 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 720 0 0 {name=Monp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l67 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 750 0 0 {name=l68 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2080 720 0 0 {name=l69 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 720 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {Output gate} 240 860 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=Mgpna L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=l71 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 320 1010 0 0 {name=l72 sig_type=std_logic lab=mgp_stack}
C {lab_pin.sym} 280 980 0 0 {name=l73 sig_type=std_logic lab=yp}
C {lab_pin.sym} 320 980 0 0 {name=l74 sig_type=std_logic lab=vss}
T {clk low in power-down; pfets stay on then, so L 0.15} 345 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 980 0 0 {name=Mgpnb L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l75 sig_type=std_logic lab=mgp_stack}
C {lab_pin.sym} 680 1010 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 980 0 0 {name=l77 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 680 980 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 980 0 0 {name=Mgppa L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1010 0 0 {name=l80 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1000 980 0 0 {name=l81 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1040 980 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 980 0 0 {name=Mgppb L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 950 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1010 0 0 {name=l84 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1360 980 0 0 {name=l85 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 1400 980 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 980 0 0 {name=Mclkn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l87 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1760 1010 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 980 0 0 {name=l89 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1760 980 0 0 {name=l90 sig_type=std_logic lab=vss}
T {drives the divider clock; pfet L 0.25, off in power-down} 1785 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 980 0 0 {name=Mclkp L=0.25 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 950 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1010 0 0 {name=l92 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2080 980 0 0 {name=l93 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2120 980 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2460 980 0 0 {name=Mgnna L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 950 0 0 {name=l95 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 2480 1010 0 0 {name=l96 sig_type=std_logic lab=mgn_stack}
C {lab_pin.sym} 2440 980 0 0 {name=l97 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2480 980 0 0 {name=l98 sig_type=std_logic lab=vss}
T {dummy, keeps the sides equal} 2505 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 980 0 0 {name=Mgnnb L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 950 0 0 {name=l99 sig_type=std_logic lab=mgn_stack}
C {lab_pin.sym} 2840 1010 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 980 0 0 {name=l101 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 2840 980 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1240 0 0 {name=Mgnpa L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1210 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1270 0 0 {name=l104 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 280 1240 0 0 {name=l105 sig_type=std_logic lab=yn}
C {lab_pin.sym} 320 1240 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 1240 0 0 {name=Mgnpb L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1210 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1270 0 0 {name=l108 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 640 1240 0 0 {name=l109 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 680 1240 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1240 0 0 {name=Mdumn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l111 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1040 1270 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1240 0 0 {name=l113 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1040 1240 0 0 {name=l114 sig_type=std_logic lab=vss}
T {dummy} 1065 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1240 0 0 {name=Mdump L=0.25 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1210 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1270 0 0 {name=l116 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1360 1240 0 0 {name=l117 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1400 1240 0 0 {name=l118 sig_type=std_logic lab=vdd}
