* pair fingers beside a MIM, a poly resistor and wiring capacitors
.subckt cell tankp tankn tail vdd vss tune
X0 tail tankn tankp vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.6 ps=5.1 w=5 l=0.15
X1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15
X2 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=5 as=0.4 ps=4.9 w=10 l=0.15 nf=2
X3 tankp gate sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X4 tankp gate sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X5 gate tune vss sky130_fd_pr__res_high_po_0p35 l=1.8
Cw0 tankp tankn 8.9e-14
Cw1 tankp vss 2.5e-15
Cw2 tankn tankp 1.1e-14
Cw3 tail vss 1.5f
.ends cell
