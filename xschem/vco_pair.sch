v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_pair.sch  Complementary cross-coupled pair and tail} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -60 0 0 {name=p_tankp lab=tankp}
C {iopin.sym} -400 -40 0 0 {name=p_tankn lab=tankn}
C {ipin.sym} -400 -20 0 0 {name=p_vbn lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1 L=0.35 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {Wide for low overdrive at 2 mA, so the stack fits 1.62 V at ss and -40 C; L 0.35 is the device minimum} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP2 L=0.35 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 320 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=tankn}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {Wide for low overdrive; 5 um fingers} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=tankn}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=tankp}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MT L=0.5 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 130 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 170 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 170 300 0 0 {name=l20 lab=vss}
T {80 fingers of the 5 um / 0.5 um bias diode, 1:80 for 4 mA} 210 280 0 0 0.25 0.25 {}
