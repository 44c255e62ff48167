* txdriver operating point: enabled, input from a 50 ohm source at 0 V

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsrc src 0 0
Rsrc src in 50
Xdriver in out en vdd 0 txdriver

.control
op
let idd_ma = -i(Vdd) * 1000
let out_v = v(out)
print idd_ma out_v
.endc

.end
