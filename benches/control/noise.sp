* noise bench: output noise density at 1.4 GHz

.control
* ngspice-45 has no noise analysis under KLU, which the run's options select
option sparse
noise v(out) Vsource lin 1 1.4g 1.4g
setplot noise1
let vn_out_nv = onoise_spectrum * 1e9
print vn_out_nv
.endc
