v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {vco_core.sym  LC VCO tank core} -80 -60 0 0 0.2 0.2 {}
B 4 -80 -20 80 460 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} 0 465 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tankp dir=inout}
T {tankp} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=tankn dir=inout}
T {tankn} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
T {vbn} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vtune dir=in}
T {vtune} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=mid dir=in}
T {mid} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=lvl0 dir=in}
T {lvl0} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=lvl1 dir=in}
T {lvl1} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=lvl2 dir=in}
T {lvl2} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=lvl3 dir=in}
T {lvl3} -75 194 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=sw0 dir=in}
T {sw0} -75 214 0 0 0.15 0.15 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=sw1 dir=in}
T {sw1} -75 234 0 0 0.15 0.15 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=sw2 dir=in}
T {sw2} -75 254 0 0 0.15 0.15 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=sw3 dir=in}
T {sw3} -75 274 0 0 0.15 0.15 {}
L 4 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=off0 dir=in}
T {off0} -75 294 0 0 0.15 0.15 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=off1 dir=in}
T {off1} -75 314 0 0 0.15 0.15 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=off2 dir=in}
T {off2} -75 334 0 0 0.15 0.15 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=off3 dir=in}
T {off3} -75 354 0 0 0.15 0.15 {}
L 4 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=enb dir=in}
T {enb} -75 374 0 0 0.15 0.15 {}
L 4 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=enb_n dir=in}
T {enb_n} -75 394 0 0 0.15 0.15 {}
L 4 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=enc dir=in}
T {enc} -75 414 0 0 0.15 0.15 {}
L 4 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=enc_n dir=in}
T {enc_n} -75 434 0 0 0.15 0.15 {}
