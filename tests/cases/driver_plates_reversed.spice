* flat extraction of a driver whose coupling capacitors are turned round
.subckt txdriver in out en vdd vss
X0 out gn sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 in gn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 gp in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends
