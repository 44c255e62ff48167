* sizing pick: supply current and gain at 1.4 GHz, 50 ohm source, 0.25 pF load, enabled

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsource source 0 dc 0 ac 1
Rsource source in 50
Xdut in out vdd en 0 pick
Cload out 0 0.25p

.control
op
let idd_ma = -i(Vdd) * 1000
print idd_ma
ac lin 1 1.4g 1.4g
let gain_db = db(v(out) / v(in))
print gain_db
.endc

.end
