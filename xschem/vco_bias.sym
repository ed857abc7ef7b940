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
vco_bias.sym  Tail mirror, levels and power-down precharge
----------------------------------------} -100 -170 0 0 0.2 0.2 {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
T {vdd} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
L 4 -120 -20 -100 -20 {}
T {ibias} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
L 4 -120 0 -100 0 {}
T {pd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
L 4 100 -60 120 -60 {}
T {vbn} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vbn dir=out}
L 4 100 -40 120 -40 {}
T {mid} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=mid dir=out}
L 4 100 -20 120 -20 {}
T {lvl0} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=lvl0 dir=out}
L 4 100 0 120 0 {}
T {lvl1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=lvl1 dir=out}
L 4 100 20 120 20 {}
T {lvl2} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=lvl2 dir=out}
L 4 100 40 120 40 {}
T {lvl3} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=lvl3 dir=out}
L 4 100 60 120 60 {}
T {voff} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=voff dir=out}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -105 0 0 0.3 0.3 {}
