* mc bench: gain and supply current of one sample

.control
op
let idd_ma = -i(Vdd) * 1000
print idd_ma
ac lin 1 1.4g 1.4g
let gain_db = db(v(out) / v(in))
print gain_db
.endc
