* binning of a 20-finger nfet (40 um) against one finger of 2 um, gate and drain at 0.9 V

* At 0.9 V, near threshold at ss and -40 C, the bin of the 40 um total width
* gives 13 % more current than the bin of a 2 um finger. At full supply the two
* bins differ by under 3 %, too little to tell them apart.
Vg g 0 0.9
Vd d 0 0.9
Xwide d g 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20
Xone d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1

.control
op
show m.xwide.msky130_fd_pr__nfet_01v8 : model
show m.xone.msky130_fd_pr__nfet_01v8 : model
let id_wide = @m.xwide.msky130_fd_pr__nfet_01v8[id]
let id_one = @m.xone.msky130_fd_pr__nfet_01v8[id]
print id_wide id_one
.endc

.end
