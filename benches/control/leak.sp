* leak bench: off current and output level while disabled

.control
op
let idd_off_ua = -i(Vdd) * 1e6
let vout_drop_v = v(vdd) - v(out)
print idd_off_ua vout_drop_v
.endc
