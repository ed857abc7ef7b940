* a wiring resistor, which a capacitance-only extraction never holds
.subckt cell out gate vss
X0 out gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15
R0 out vss 10
.ends cell
