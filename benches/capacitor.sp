* cap_mim capacitance between its plates: default variant, top plate at vdd with 1 V AC, current taken in the bottom plate's source at 1.4 GHz

Vtop top 0 dc {vdd} ac 1
Vbot bot 0 0
Xdut top bot cap_mim_default

* The current that comes out through the bottom plate leaves out each plate's
* capacitance to the substrate.
.control
ac lin 1 1.4g 1.4g
let omega = 2 * pi * 1.4e9
let admittance = i(Vbot)
let c_ff = imag(admittance) / omega * 1e15
print c_ff
.endc

.end
