* one finger of the series switch alone, open, with its drain at the level of sn

* as drawn by pd_switch: 2 um wide, half of each shared diffusion
Vsn sn 0 {level_sn}
XMfinger sn 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28

.control
op
let finger_ua = -i(Vsn) * 1e6
print finger_ua
.endc

.end
