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
T {Supplies and power-down} 240 80 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_generic_po.sym} 300 200 0 0 {name=Rh W=4 L=12 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 230 0 0 {name=l2 sig_type=std_logic lab=hs}
T {145 Ohm, keeps the header source below vdd while it runs, so pd dips stay inside 1.98 V} 345 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=Mh L=0.25 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l3 sig_type=std_logic lab=hs}
C {lab_pin.sym} 680 230 0 0 {name=l4 sig_type=std_logic lab=vb}
C {lab_pin.sym} 640 200 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 200 0 0 {name=l6 sig_type=std_logic lab=hs}
T {front-end header, off in power-down; its drop keeps xp below vdd} 705 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2100 200 0 0 {name=Rhd W=4 L=12 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 230 0 0 {name=l8 sig_type=std_logic lab=ds}
T {145 Ohm, as Rh} 2145 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 200 0 0 {name=Mhd L=0.25 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 0 {name=l9 sig_type=std_logic lab=ds}
C {lab_pin.sym} 2480 230 0 0 {name=l10 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2440 200 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2480 200 0 0 {name=l12 sig_type=std_logic lab=ds}
T {digital rail about 0.2 V below vdd, room for the edge overshoot of the stages on it} 2505 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=Mdec L=6 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l15 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1040 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1 pF rail decoupling} 1065 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=Mdecb L=6 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 200 0 0 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 pF, holds the ripple on vb near 40 mV} 1425 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=Mcvd L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l21 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1760 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1760 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {rail low in power-down} 1785 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=Mcxp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 320 370 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 340 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 340 0 0 {name=l28 sig_type=std_logic lab=vss}
T {clamp} 345 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 340 0 0 {name=Mcxn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 310 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 680 370 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 340 0 0 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {clamp} 705 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 340 0 0 {name=Mcyp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 310 0 0 {name=l33 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1040 370 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1040 340 0 0 {name=l36 sig_type=std_logic lab=vss}
T {clamp} 1065 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 340 0 0 {name=Mcyn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 310 0 0 {name=l37 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1400 370 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 340 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 340 0 0 {name=l40 sig_type=std_logic lab=vss}
T {clamp} 1425 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 340 0 0 {name=Mcbp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 310 0 0 {name=l41 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1760 370 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 340 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1760 340 0 0 {name=l44 sig_type=std_logic lab=vss}
T {clamp} 1785 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=Mcbn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 310 0 0 {name=l45 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 2120 370 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 340 0 0 {name=l47 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 340 0 0 {name=l48 sig_type=std_logic lab=vss}
T {clamp} 2145 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 340 0 0 {name=Mcclk L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 310 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2480 370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 340 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2480 340 0 0 {name=l52 sig_type=std_logic lab=vss}
T {clamp} 2505 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 340 0 0 {name=Mcdum L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 310 0 0 {name=l53 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2840 370 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 340 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2840 340 0 0 {name=l56 sig_type=std_logic lab=vss}
T {clamp} 2865 380 0 0 0.2 0.2 {}
T {Input side p} 240 440 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 560 0 0 {name=Ccp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 530 0 0 {name=l57 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 300 590 0 0 {name=l58 sig_type=std_logic lab=gp}
T {100 fF coupling, 12 fF gate behind it} 345 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 560 0 0 {name=Rbp W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 530 0 0 {name=l59 sig_type=std_logic lab=xp}
C {lab_pin.sym} 660 590 0 0 {name=l60 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 560 0 0 {name=l61 sig_type=std_logic lab=vss}
T {50 kOhm self-bias, 30 MHz high-pass} 705 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 560 0 0 {name=Mipn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l62 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 590 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 560 0 0 {name=l64 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 560 0 0 {name=l65 sig_type=std_logic lab=vss}
T {low Vt, both devices on at the trip point at ss and 1.62 V} 1065 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 560 0 0 {name=Mipp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l66 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 590 0 0 {name=l67 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1360 560 0 0 {name=l68 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1400 560 0 0 {name=l69 sig_type=std_logic lab=vb}
T {header blocks its leakage} 1425 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 560 0 0 {name=Mopn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 530 0 0 {name=l70 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1760 590 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 560 0 0 {name=l72 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1760 560 0 0 {name=l73 sig_type=std_logic lab=vss}
T {second gain stage} 1785 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 560 0 0 {name=Mopp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l74 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2120 590 0 0 {name=l75 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2080 560 0 0 {name=l76 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2120 560 0 0 {name=l77 sig_type=std_logic lab=vdig}
T {on the digital rail, well too, so undershoot stays within 1.98 V of it} 2145 600 0 0 0.2 0.2 {}
T {Input side n} 240 700 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 820 0 0 {name=Ccn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 790 0 0 {name=l78 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 300 850 0 0 {name=l79 sig_type=std_logic lab=gn}
T {100 fF coupling, 12 fF gate behind it} 345 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 820 0 0 {name=Rbn W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 790 0 0 {name=l80 sig_type=std_logic lab=xn}
C {lab_pin.sym} 660 850 0 0 {name=l81 sig_type=std_logic lab=gn}
C {lab_pin.sym} 640 820 0 0 {name=l82 sig_type=std_logic lab=vss}
T {50 kOhm self-bias, 30 MHz high-pass} 705 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 820 0 0 {name=Minn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 790 0 0 {name=l83 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 850 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 820 0 0 {name=l85 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1040 820 0 0 {name=l86 sig_type=std_logic lab=vss}
T {low Vt, both devices on at the trip point at ss and 1.62 V} 1065 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 820 0 0 {name=Minp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 790 0 0 {name=l87 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 850 0 0 {name=l88 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1360 820 0 0 {name=l89 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 820 0 0 {name=l90 sig_type=std_logic lab=vb}
T {header blocks its leakage} 1425 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 820 0 0 {name=Monn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 790 0 0 {name=l91 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1760 850 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 820 0 0 {name=l93 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1760 820 0 0 {name=l94 sig_type=std_logic lab=vss}
T {second gain stage} 1785 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 820 0 0 {name=Monp L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 790 0 0 {name=l95 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2120 850 0 0 {name=l96 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2080 820 0 0 {name=l97 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 820 0 0 {name=l98 sig_type=std_logic lab=vdig}
T {on the digital rail, well too, so undershoot stays within 1.98 V of it} 2145 860 0 0 0.2 0.2 {}
T {Output} 240 960 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=Mgpn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1050 0 0 {name=l99 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 320 1110 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1080 0 0 {name=l101 sig_type=std_logic lab=yp}
C {lab_pin.sym} 320 1080 0 0 {name=l102 sig_type=std_logic lab=vss}
T {weak, to slow the edges into the last stage} 345 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1080 0 0 {name=Mgpp L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1050 0 0 {name=l103 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 680 1110 0 0 {name=l104 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 640 1080 0 0 {name=l105 sig_type=std_logic lab=yp}
C {lab_pin.sym} 680 1080 0 0 {name=l106 sig_type=std_logic lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1080 0 0 {name=Mclkn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1050 0 0 {name=l107 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1040 1110 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1080 0 0 {name=l109 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1040 1080 0 0 {name=l110 sig_type=std_logic lab=vss}
T {drives the divider clock} 1065 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1080 0 0 {name=Mclkp L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1050 0 0 {name=l111 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1400 1110 0 0 {name=l112 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1360 1080 0 0 {name=l113 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1400 1080 0 0 {name=l114 sig_type=std_logic lab=vdig}
T {short, for little gate-drain coupling} 1425 1120 0 0 0.2 0.2 {}
T {Dummy output, same load as clk} 240 1220 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1340 0 0 {name=Mgnn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1310 0 0 {name=l115 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 320 1370 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1340 0 0 {name=l117 sig_type=std_logic lab=yn}
C {lab_pin.sym} 320 1340 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 1340 0 0 {name=Mgnp L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1310 0 0 {name=l119 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 680 1370 0 0 {name=l120 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 640 1340 0 0 {name=l121 sig_type=std_logic lab=yn}
C {lab_pin.sym} 680 1340 0 0 {name=l122 sig_type=std_logic lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1340 0 0 {name=Mdumn L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1310 0 0 {name=l123 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1040 1370 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1340 0 0 {name=l125 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1040 1340 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1340 0 0 {name=Mdump L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1310 0 0 {name=l127 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1400 1370 0 0 {name=l128 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1360 1340 0 0 {name=l129 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 1400 1340 0 0 {name=l130 sig_type=std_logic lab=vdig}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1340 0 0 {name=Mldn L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1310 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1370 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1340 0 0 {name=l133 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1760 1340 0 0 {name=l134 sig_type=std_logic lab=vss}
T {divider clock input, n side (two 1.5 um gates)} 1785 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1340 0 0 {name=Mldp L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 0 {name=l135 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2120 1370 0 0 {name=l136 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2080 1340 0 0 {name=l137 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2120 1340 0 0 {name=l138 sig_type=std_logic lab=vdig}
T {divider clock input, p side (two 2 um gates)} 2145 1380 0 0 0.2 0.2 {}
