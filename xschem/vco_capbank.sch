v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_capbank.sch  Binary-weighted switched capacitor array} -40 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -80 0 0 {name=p_tankp lab=tankp}
C {iopin.sym} -400 -60 0 0 {name=p_tankn lab=tankn}
C {ipin.sym} -400 -40 0 0 {name=p_sw0 lab=sw0}
C {ipin.sym} -400 -20 0 0 {name=p_sw1 lab=sw1}
C {ipin.sym} -400 0 0 0 {name=p_sw2 lab=sw2}
C {ipin.sym} -400 20 0 0 {name=p_sw3 lab=sw3}
C {ipin.sym} -400 40 0 0 {name=p_off0 lab=off0}
C {ipin.sym} -400 60 0 0 {name=p_off1 lab=off1}
C {ipin.sym} -400 80 0 0 {name=p_off2 lab=off2}
C {ipin.sym} -400 100 0 0 {name=p_off3 lab=off3}
C {vco_capunit.sym} 200 0 0 0 {name=xp0_0}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 100 20 0 0 {name=l2 lab=tankp}
C {lab_pin.sym} 100 40 0 0 {name=l3 lab=sw0}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=off0}
C {vco_capunit.sym} 200 200 0 0 {name=xn0_0}
C {lab_pin.sym} 100 200 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 100 220 0 0 {name=l6 lab=tankn}
C {lab_pin.sym} 100 240 0 0 {name=l7 lab=sw0}
C {lab_pin.sym} 100 260 0 0 {name=l8 lab=off0}
C {vco_capunit.sym} 500 0 0 0 {name=xp1_0}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 400 20 0 0 {name=l10 lab=tankp}
C {lab_pin.sym} 400 40 0 0 {name=l11 lab=sw1}
C {lab_pin.sym} 400 60 0 0 {name=l12 lab=off1}
C {vco_capunit.sym} 500 200 0 0 {name=xn1_0}
C {lab_pin.sym} 400 200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 400 220 0 0 {name=l14 lab=tankn}
C {lab_pin.sym} 400 240 0 0 {name=l15 lab=sw1}
C {lab_pin.sym} 400 260 0 0 {name=l16 lab=off1}
C {vco_capunit.sym} 800 0 0 0 {name=xp1_1}
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 700 20 0 0 {name=l18 lab=tankp}
C {lab_pin.sym} 700 40 0 0 {name=l19 lab=sw1}
C {lab_pin.sym} 700 60 0 0 {name=l20 lab=off1}
C {vco_capunit.sym} 800 200 0 0 {name=xn1_1}
C {lab_pin.sym} 700 200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=tankn}
C {lab_pin.sym} 700 240 0 0 {name=l23 lab=sw1}
C {lab_pin.sym} 700 260 0 0 {name=l24 lab=off1}
C {vco_capunit.sym} 1100 0 0 0 {name=xp2_0}
C {lab_pin.sym} 1000 0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1000 20 0 0 {name=l26 lab=tankp}
C {lab_pin.sym} 1000 40 0 0 {name=l27 lab=sw2}
C {lab_pin.sym} 1000 60 0 0 {name=l28 lab=off2}
C {vco_capunit.sym} 1100 200 0 0 {name=xn2_0}
C {lab_pin.sym} 1000 200 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1000 220 0 0 {name=l30 lab=tankn}
C {lab_pin.sym} 1000 240 0 0 {name=l31 lab=sw2}
C {lab_pin.sym} 1000 260 0 0 {name=l32 lab=off2}
C {vco_capunit.sym} 1400 0 0 0 {name=xp2_1}
C {lab_pin.sym} 1300 0 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1300 20 0 0 {name=l34 lab=tankp}
C {lab_pin.sym} 1300 40 0 0 {name=l35 lab=sw2}
C {lab_pin.sym} 1300 60 0 0 {name=l36 lab=off2}
C {vco_capunit.sym} 1400 200 0 0 {name=xn2_1}
C {lab_pin.sym} 1300 200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l38 lab=tankn}
C {lab_pin.sym} 1300 240 0 0 {name=l39 lab=sw2}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=off2}
C {vco_capunit.sym} 1700 0 0 0 {name=xp2_2}
C {lab_pin.sym} 1600 0 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1600 20 0 0 {name=l42 lab=tankp}
C {lab_pin.sym} 1600 40 0 0 {name=l43 lab=sw2}
C {lab_pin.sym} 1600 60 0 0 {name=l44 lab=off2}
C {vco_capunit.sym} 1700 200 0 0 {name=xn2_2}
C {lab_pin.sym} 1600 200 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1600 220 0 0 {name=l46 lab=tankn}
C {lab_pin.sym} 1600 240 0 0 {name=l47 lab=sw2}
C {lab_pin.sym} 1600 260 0 0 {name=l48 lab=off2}
C {vco_capunit.sym} 2000 0 0 0 {name=xp2_3}
C {lab_pin.sym} 1900 0 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1900 20 0 0 {name=l50 lab=tankp}
C {lab_pin.sym} 1900 40 0 0 {name=l51 lab=sw2}
C {lab_pin.sym} 1900 60 0 0 {name=l52 lab=off2}
C {vco_capunit.sym} 2000 200 0 0 {name=xn2_3}
C {lab_pin.sym} 1900 200 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1900 220 0 0 {name=l54 lab=tankn}
C {lab_pin.sym} 1900 240 0 0 {name=l55 lab=sw2}
C {lab_pin.sym} 1900 260 0 0 {name=l56 lab=off2}
C {vco_capunit.sym} 2300 0 0 0 {name=xp3_0}
C {lab_pin.sym} 2200 0 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2200 20 0 0 {name=l58 lab=tankp}
C {lab_pin.sym} 2200 40 0 0 {name=l59 lab=sw3}
C {lab_pin.sym} 2200 60 0 0 {name=l60 lab=off3}
C {vco_capunit.sym} 2300 200 0 0 {name=xn3_0}
C {lab_pin.sym} 2200 200 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2200 220 0 0 {name=l62 lab=tankn}
C {lab_pin.sym} 2200 240 0 0 {name=l63 lab=sw3}
C {lab_pin.sym} 2200 260 0 0 {name=l64 lab=off3}
C {vco_capunit.sym} 2600 0 0 0 {name=xp3_1}
C {lab_pin.sym} 2500 0 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2500 20 0 0 {name=l66 lab=tankp}
C {lab_pin.sym} 2500 40 0 0 {name=l67 lab=sw3}
C {lab_pin.sym} 2500 60 0 0 {name=l68 lab=off3}
C {vco_capunit.sym} 2600 200 0 0 {name=xn3_1}
C {lab_pin.sym} 2500 200 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2500 220 0 0 {name=l70 lab=tankn}
C {lab_pin.sym} 2500 240 0 0 {name=l71 lab=sw3}
C {lab_pin.sym} 2500 260 0 0 {name=l72 lab=off3}
C {vco_capunit.sym} 2900 0 0 0 {name=xp3_2}
C {lab_pin.sym} 2800 0 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2800 20 0 0 {name=l74 lab=tankp}
C {lab_pin.sym} 2800 40 0 0 {name=l75 lab=sw3}
C {lab_pin.sym} 2800 60 0 0 {name=l76 lab=off3}
C {vco_capunit.sym} 2900 200 0 0 {name=xn3_2}
C {lab_pin.sym} 2800 200 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2800 220 0 0 {name=l78 lab=tankn}
C {lab_pin.sym} 2800 240 0 0 {name=l79 lab=sw3}
C {lab_pin.sym} 2800 260 0 0 {name=l80 lab=off3}
C {vco_capunit.sym} 3200 0 0 0 {name=xp3_3}
C {lab_pin.sym} 3100 0 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 3100 20 0 0 {name=l82 lab=tankp}
C {lab_pin.sym} 3100 40 0 0 {name=l83 lab=sw3}
C {lab_pin.sym} 3100 60 0 0 {name=l84 lab=off3}
C {vco_capunit.sym} 3200 200 0 0 {name=xn3_3}
C {lab_pin.sym} 3100 200 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 3100 220 0 0 {name=l86 lab=tankn}
C {lab_pin.sym} 3100 240 0 0 {name=l87 lab=sw3}
C {lab_pin.sym} 3100 260 0 0 {name=l88 lab=off3}
C {vco_capunit.sym} 3500 0 0 0 {name=xp3_4}
C {lab_pin.sym} 3400 0 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 3400 20 0 0 {name=l90 lab=tankp}
C {lab_pin.sym} 3400 40 0 0 {name=l91 lab=sw3}
C {lab_pin.sym} 3400 60 0 0 {name=l92 lab=off3}
C {vco_capunit.sym} 3500 200 0 0 {name=xn3_4}
C {lab_pin.sym} 3400 200 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 3400 220 0 0 {name=l94 lab=tankn}
C {lab_pin.sym} 3400 240 0 0 {name=l95 lab=sw3}
C {lab_pin.sym} 3400 260 0 0 {name=l96 lab=off3}
C {vco_capunit.sym} 3800 0 0 0 {name=xp3_5}
C {lab_pin.sym} 3700 0 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 3700 20 0 0 {name=l98 lab=tankp}
C {lab_pin.sym} 3700 40 0 0 {name=l99 lab=sw3}
C {lab_pin.sym} 3700 60 0 0 {name=l100 lab=off3}
C {vco_capunit.sym} 3800 200 0 0 {name=xn3_5}
C {lab_pin.sym} 3700 200 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3700 220 0 0 {name=l102 lab=tankn}
C {lab_pin.sym} 3700 240 0 0 {name=l103 lab=sw3}
C {lab_pin.sym} 3700 260 0 0 {name=l104 lab=off3}
C {vco_capunit.sym} 4100 0 0 0 {name=xp3_6}
C {lab_pin.sym} 4000 0 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 4000 20 0 0 {name=l106 lab=tankp}
C {lab_pin.sym} 4000 40 0 0 {name=l107 lab=sw3}
C {lab_pin.sym} 4000 60 0 0 {name=l108 lab=off3}
C {vco_capunit.sym} 4100 200 0 0 {name=xn3_6}
C {lab_pin.sym} 4000 200 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 4000 220 0 0 {name=l110 lab=tankn}
C {lab_pin.sym} 4000 240 0 0 {name=l111 lab=sw3}
C {lab_pin.sym} 4000 260 0 0 {name=l112 lab=off3}
C {vco_capunit.sym} 4400 0 0 0 {name=xp3_7}
C {lab_pin.sym} 4300 0 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 4300 20 0 0 {name=l114 lab=tankp}
C {lab_pin.sym} 4300 40 0 0 {name=l115 lab=sw3}
C {lab_pin.sym} 4300 60 0 0 {name=l116 lab=off3}
C {vco_capunit.sym} 4400 200 0 0 {name=xn3_7}
C {lab_pin.sym} 4300 200 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 4300 220 0 0 {name=l118 lab=tankn}
C {lab_pin.sym} 4300 240 0 0 {name=l119 lab=sw3}
C {lab_pin.sym} 4300 260 0 0 {name=l120 lab=off3}
