v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco_div2.sch  Bench divide-by-2 clock load, TSPC
------------------------------------------------------------} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {opin.sym} -300 90 0 0 {name=p4 lab=out}
C {opin.sym} -300 120 0 0 {name=p5 lab=out_n}
T {TSPC toggle flop} 240 80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l2 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 200 0 0 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stage 1, transparent while clk is low} 345 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 680 230 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 640 200 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 680 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1040 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 0 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=M4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 230 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1360 200 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {stage 2, precharge while clk is low} 1425 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 200 0 0 {name=M5 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1760 230 0 0 {name=l18 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1720 200 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1760 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M6 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l21 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2120 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 200 0 0 {name=M7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 230 0 0 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 2440 200 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2480 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {stage 3, q toggles on the rising edge} 2505 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 200 0 0 {name=M8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 170 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 2840 230 0 0 {name=l30 sig_type=std_logic lab=a8}
C {lab_pin.sym} 2800 200 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2840 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=M9 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l33 sig_type=std_logic lab=a8}
C {lab_pin.sym} 320 490 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Outputs} 240 600 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=Mo1n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 750 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 720 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output buffer} 345 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 0 0 {name=Mo1p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 690 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 750 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 720 0 0 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 720 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 720 0 0 {name=Mo2n L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1040 750 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 720 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 720 0 0 {name=l48 sig_type=std_logic lab=vss}
T {complement} 1065 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 720 0 0 {name=Mo2p L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 750 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1360 720 0 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1400 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
