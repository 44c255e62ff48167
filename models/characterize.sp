* driver at 1.4 GHz for the model fit: complex gain, input and output impedance

* Xdrive sits in the ac bench's circuit. Xback has its 50 ohm source at rest
* and no load, and a 1 A ac current into its output gives the output impedance.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsource source 0 dc 0 ac 1
Rsource source in 50
Cload out 0 0.25p
Xdrive in out en vdd 0 txdriver

Rback in_back 0 50
Iback 0 out_back dc 0 ac 1
Xback in_back out_back en vdd 0 txdriver

.control
op
let vout_on_v = v(out)
print vout_on_v

save v(in) v(out) v(out_back)
ac lin 1 1.4g 1.4g
let h = v(out) / v(in)
let gain_db = db(h)
let gain_phase_deg = ph(h) * 180 / pi

* With a 1 V source behind 50 ohm the input impedance is 50 v(in) / (1 - v(in))
let zin = 50 * v(in) / (1 - v(in))
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
let zout_re_ohm = real(v(out_back))
let zout_im_ohm = imag(v(out_back))
print gain_db gain_phase_deg zin_re_ohm zin_im_ohm zout_re_ohm zout_im_ohm
.endc

.end
