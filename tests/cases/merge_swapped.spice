* two fingers of one switch, the second drawn with source and drain swapped
.subckt cell out gate vss
X0 out gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15
X1 vss gate out vss sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=5 l=0.15
.ends cell
