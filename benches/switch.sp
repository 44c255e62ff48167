* pd_switch on-resistance: default nfet variant, gate at vdd, 50 mV drain to source

Vgate g 0 {vdd}
Vdrain d 0 0.05
Xdut d g 0 0 pd_switch_default

.control
op
let ron_ohm = 0.05 / abs(i(Vdrain))
print ron_ohm
.endc

.end
