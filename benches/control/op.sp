* op bench: supply current, enabled and without signal

.control
op
let idd_ma = -i(Vdd) * 1000
print idd_ma
.endc
