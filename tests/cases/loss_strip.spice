* flat extraction with a few of each kind of parasitic
.subckt txdriver in out en vdd vss
X1 out__label2xt0 gn__label0xt0 sn__label7xt0 vss__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X2 vdd__label6xt0 gp__label1xt0 out__label2xt1 vdd__label6xt1 sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=0.15
X3 vss__label5xt1 en__label9xt0 sn__label7xt1 vss__label5xt2 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X4 bias__label3xt0 bias__label3xt1 vdd__label6xt2 vdd__label6xt3 sky130_fd_pr__pfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.15
X5 gn__label0xt1 en__label9xt1 vss__label5xt3 vss__label5xt4 sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X6 net_38_6_28_195__a_7720_5639t0 gn__label0xt2 vss__label5xt5 sky130_fd_pr__res_high_po_0p69 l=4.185
X7 gp__label1xt1 in__label4xt0 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Rw0 in in__label4xt0 0.0404572
Rw1 gn gn__label0xt0 12.5
Rw2 gn__label0xt0 gn__label0xn3 7.1
Rw3 gp__label1xt0 gp 9.3
Rw4 out out__label2xt0 3.2
Rw5 sn__label7xt0 sn 2.2
Rw6 vdd vdd__label6xt0 0.8
Rw7 vss__label5xt0 vss 0.6
Rw8 bias bias__label3xt0 4.4
Rw9 rs rs__label8xt2 85.2606
Rw10 net_38_6_28_195 net_38_6_28_195__a_7720_5639t0 108.267
Rw11 en en__label9xt0 1.5
Rw12 gn__label0xt1 out__label2xt1 5.0
Rw13 net_38_6_28_195__a_7720_5639t0 gn__label0xt2 3.0
Rw14 bias__label3xt1 sn__label7xt1 2.0
rw15 gp__label1xt0 gp__label1xn1 4.0
Cw0 gn__label0xt0 vss 2.1e-15
Cw1 out vss 5.12015e-15
cw2 gp__label1xt0 out__label2xt1 1.6e-15
.ends txdriver
