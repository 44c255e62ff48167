* res_fb resistance: default variant, vdd from a to b, body at ground

Va a 0 {vdd}
Xdut a 0 0 res_fb_default

.control
op
let r_ohm = v(a) / abs(i(Va))
print r_ohm
.endc

.end
