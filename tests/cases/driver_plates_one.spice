* flat extraction with one coupling capacitor only
.subckt txdriver in out en vdd vss
X1 gn in sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends
