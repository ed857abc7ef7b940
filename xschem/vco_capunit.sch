v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_capunit.sch  Switched MIM unit, one side} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -80 0 0 {name=p_tank lab=tank}
C {ipin.sym} -400 -60 0 0 {name=p_sw lab=sw}
C {ipin.sym} -400 -40 0 0 {name=p_off lab=off}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.61 L=9.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=drain}
T {Step set by the band-1111 end at the crossings, against the bank A span at ss_cold} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1 W=0.35 L=41.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=off}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=drain}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=vss}
T {About 39 kOhm: 9 ns drain time constant, off-state loss about 18 uS} 260 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=93.0 nf=12 ad=13.485 as=15.733 pd=96.48 ps=112.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=drain}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=sw}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l9 lab=vss}
T {On-resistance about 11.5 Ohm, scaled with the MIM for Q above 30 at 2.8 GHz} 60 180 0 0 0.25 0.25 {}
