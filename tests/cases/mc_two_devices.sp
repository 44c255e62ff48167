* two of each device that sets the driver's gain, for the process draw's test: nfets and pfets near threshold, res_high_po segments and MIM capacitors

Vg g 0 0.55
Vn1 dn1 0 0.9
Vn2 dn2 0 0.9
Xn1 dn1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
Xn2 dn2 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
Vs s 0 1.62
Vgp gp 0 1.0
Vp1 dp1 0 0.7
Vp2 dp2 0 0.7
Xp1 dp1 gp s s sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
Xp2 dp2 gp s s sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
Vr1 r1 0 1
Vr2 r2 0 1
Xr1 r1 0 0 sky130_fd_pr__res_high_po_0p69 l=4.185
Xr2 r2 0 0 sky130_fd_pr__res_high_po_0p69 l=4.185
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
Xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
op
let n1_ua = -i(Vn1) * 1e6
let n2_ua = -i(Vn2) * 1e6
let p1_ua = i(Vp1) * 1e6
let p2_ua = i(Vp2) * 1e6
let r1_ohm = -1 / i(Vr1)
let r2_ohm = -1 / i(Vr2)
print n1_ua n2_ua p1_ua p2_ua r1_ohm r2_ohm
ac lin 1 1meg 1meg
let c1_pf = -imag(i(Vc1)) / (2 * pi * 1e6) * 1e12
let c2_pf = -imag(i(Vc2)) / (2 * pi * 1e6) * 1e12
print c1_pf c2_pf
.endc

.end
