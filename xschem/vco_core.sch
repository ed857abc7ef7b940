v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core.sch  Tank core: pair, varactors, array, padding} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -60 0 0 {name=p_tankp lab=tankp}
C {iopin.sym} -400 -40 0 0 {name=p_tankn lab=tankn}
C {ipin.sym} -400 -20 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p_vtune lab=vtune}
C {ipin.sym} -400 20 0 0 {name=p_mid lab=mid}
C {ipin.sym} -400 40 0 0 {name=p_lvl0 lab=lvl0}
C {ipin.sym} -400 60 0 0 {name=p_lvl1 lab=lvl1}
C {ipin.sym} -400 80 0 0 {name=p_lvl2 lab=lvl2}
C {ipin.sym} -400 100 0 0 {name=p_lvl3 lab=lvl3}
C {ipin.sym} -400 120 0 0 {name=p_sw0 lab=sw0}
C {ipin.sym} -400 140 0 0 {name=p_sw1 lab=sw1}
C {ipin.sym} -400 160 0 0 {name=p_sw2 lab=sw2}
C {ipin.sym} -400 180 0 0 {name=p_sw3 lab=sw3}
C {ipin.sym} -400 200 0 0 {name=p_off0 lab=off0}
C {ipin.sym} -400 220 0 0 {name=p_off1 lab=off1}
C {ipin.sym} -400 240 0 0 {name=p_off2 lab=off2}
C {ipin.sym} -400 260 0 0 {name=p_off3 lab=off3}
C {ipin.sym} -400 280 0 0 {name=p_enb lab=enb}
C {ipin.sym} -400 300 0 0 {name=p_enb_n lab=enb_n}
C {ipin.sym} -400 320 0 0 {name=p_enc lab=enc}
C {ipin.sym} -400 340 0 0 {name=p_enc_n lab=enc_n}
C {vco_pair.sym} 200 0 0 0 {name=xpair}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 100 40 0 0 {name=l3 lab=tankp}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=tankn}
C {lab_pin.sym} 100 80 0 0 {name=l5 lab=vbn}
C {vco_varactor.sym} 200 300 0 0 {name=xvar}
C {lab_pin.sym} 100 300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 320 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 100 340 0 0 {name=l8 lab=tankp}
C {lab_pin.sym} 100 360 0 0 {name=l9 lab=tankn}
C {lab_pin.sym} 100 380 0 0 {name=l10 lab=vtune}
C {lab_pin.sym} 100 400 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 100 420 0 0 {name=l12 lab=lvl0}
C {lab_pin.sym} 100 440 0 0 {name=l13 lab=lvl1}
C {lab_pin.sym} 100 460 0 0 {name=l14 lab=lvl2}
C {lab_pin.sym} 100 480 0 0 {name=l15 lab=lvl3}
C {lab_pin.sym} 100 500 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 100 520 0 0 {name=l17 lab=enb_n}
C {lab_pin.sym} 100 540 0 0 {name=l18 lab=enc}
C {lab_pin.sym} 100 560 0 0 {name=l19 lab=enc_n}
C {vco_capbank.sym} 200 700 0 0 {name=xbank}
C {lab_pin.sym} 100 700 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 100 720 0 0 {name=l21 lab=tankp}
C {lab_pin.sym} 100 740 0 0 {name=l22 lab=tankn}
C {lab_pin.sym} 100 760 0 0 {name=l23 lab=sw0}
C {lab_pin.sym} 100 780 0 0 {name=l24 lab=sw1}
C {lab_pin.sym} 100 800 0 0 {name=l25 lab=sw2}
C {lab_pin.sym} 100 820 0 0 {name=l26 lab=sw3}
C {lab_pin.sym} 100 840 0 0 {name=l27 lab=off0}
C {lab_pin.sym} 100 860 0 0 {name=l28 lab=off1}
C {lab_pin.sym} 100 880 0 0 {name=l29 lab=off2}
C {lab_pin.sym} 100 900 0 0 {name=l30 lab=off3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CPAD1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l31 lab=tankp}
C {lab_pin.sym} 600 30 0 0 {name=l32 lab=tankn}
T {Padding at the least that the layout script draws, for band 0000 at fs, high MIM, 1.98 V, 85 C; two caps in opposite directions for symmetry} 660 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CPAD2 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=tankn}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=tankp}
