* inv_cc gain match: default variant, each inverter self-biased by 10 k, 1.4 GHz into 0.25 pF

Vdd vdd 0 {vdd}
Xdut ina ina outa inb inb outb 0 vdd 0 vdd inv_cc_default

* inverter A
Vsourcea sourcea 0 dc 0 ac 1
Ccouplea sourcea ina 1u
Rfeedbacka outa ina 10k
Cloada outa 0 0.25p

* inverter B
Vsourceb sourceb 0 dc 0 ac 1
Ccoupleb sourceb inb 1u
Rfeedbackb outb inb 10k
Cloadb outb 0 0.25p

.control
save v(ina) v(outa) v(inb) v(outb)
ac lin 1 1.4g 1.4g
let gain_db = db(v(outa) / v(ina))
let gain_b_db = db(v(outb) / v(inb))
let gain_diff_db = abs(gain_db - gain_b_db)
print gain_db gain_b_db gain_diff_db
.endc

.end
