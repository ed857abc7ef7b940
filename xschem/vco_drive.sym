v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
vco_drive.sym  Switch gates, off lines and bank enables
----------------------------------------} -100 -220 0 0 0.2 0.2 {}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
L 4 -120 -110 -100 -110 {}
T {vdd} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vdd dir=inout}
L 4 -120 -90 -100 -90 {}
T {vss} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vss dir=inout}
L 4 -120 -70 -100 -70 {}
T {pd} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=pd dir=in}
L 4 -120 -50 -100 -50 {}
T {code0} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=code0 dir=in}
L 4 -120 -30 -100 -30 {}
T {code1} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=code1 dir=in}
L 4 -120 -10 -100 -10 {}
T {code2} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=code2 dir=in}
L 4 -120 10 -100 10 {}
T {code3} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=code3 dir=in}
L 4 -120 30 -100 30 {}
T {voff} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=voff dir=in}
L 4 100 -110 120 -110 {}
T {sw0} 95 -116 0 1 0.2 0.2 {}
B 5 117.5 -112.5 122.5 -107.5 {name=sw0 dir=out}
L 4 100 -90 120 -90 {}
T {sw1} 95 -96 0 1 0.2 0.2 {}
B 5 117.5 -92.5 122.5 -87.5 {name=sw1 dir=out}
L 4 100 -70 120 -70 {}
T {sw2} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=sw2 dir=out}
L 4 100 -50 120 -50 {}
T {sw3} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -52.5 122.5 -47.5 {name=sw3 dir=out}
L 4 100 -30 120 -30 {}
T {off0} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=off0 dir=out}
L 4 100 -10 120 -10 {}
T {off1} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=off1 dir=out}
L 4 100 10 120 10 {}
T {off2} 95 4 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=off2 dir=out}
L 4 100 30 120 30 {}
T {off3} 95 24 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=off3 dir=out}
L 4 100 50 120 50 {}
T {enb} 95 44 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=enb dir=out}
L 4 100 70 120 70 {}
T {enb_n} 95 64 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=enb_n dir=out}
L 4 100 90 120 90 {}
T {enc} 95 84 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=enc dir=out}
L 4 100 110 120 110 {}
T {enc_n} 95 104 0 1 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=enc_n dir=out}
T {@symname} -40 135 0 0 0.3 0.3 {}
T {@name} -40 -155 0 0 0.3 0.3 {}
