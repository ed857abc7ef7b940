* fingers that must stay apart: another gate net, another L, another width
.subckt cell out gate other vss
X0 out gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15
X1 out other vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15
X2 out gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.5
X3 out gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=3 l=0.15
X4 out gate vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=1 ps=10 w=5 l=0.15
X5 out gate vss other sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15
.ends cell
