* Gate input impedance of the gain devices at 1.4 GHz: gate and drain at 0.9 V, drain and source at AC ground

Vdd vdd 0 {vdd}

Vgaten gaten 0 dc 0.9 ac 1
Vdrainn drainn 0 0.9
Xnfet drainn gaten 0 0 pd_switch_gain

Vgatep gatep 0 dc 0.9 ac 1
Vdrainp drainp 0 0.9
Xpfet drainp gatep vdd vdd pd_switch_pgain

.control
ac lin 1 1.4g 1.4g
let omega = 2 * pi * 1.4e9
let admittance_n = -i(Vgaten)
let admittance_p = -i(Vgatep)
let rg_n_ohm = real(1 / admittance_n)
let rg_p_ohm = real(1 / admittance_p)
let cg_n_ff = imag(admittance_n) / omega * 1e15
let cg_p_ff = imag(admittance_p) / omega * 1e15
print rg_n_ohm cg_n_ff rg_p_ohm cg_p_ff
.endc

.end
