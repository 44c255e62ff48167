* mirror ratio error: default pfet mirror (1:4), 100 uA into the diode-connected reference, output at vdd/2

Vdd vdd 0 {vdd}
Iref ref 0 100u
Vout out 0 {vdd / 2}
Xdut ref out ref vdd vdd mirror_default

.control
op
let ratio_error_pct = (i(Vout) / (4 * 100u) - 1) * 100
print ratio_error_pct
.endc

.end
