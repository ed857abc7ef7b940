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
vco_buffer.sym  Tank to CMOS clock, equal load per side
----------------------------------------} -100 -150 0 0 0.2 0.2 {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
L 4 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {pd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pd dir=in}
L 4 -120 20 -100 20 {}
T {tankp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tankp dir=in}
L 4 -120 40 -100 40 {}
T {tankn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tankn dir=in}
L 4 100 -40 120 -40 {}
T {clk} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=clk dir=out}
T {@symname} -40 65 0 0 0.3 0.3 {}
T {@name} -40 -85 0 0 0.3 0.3 {}
