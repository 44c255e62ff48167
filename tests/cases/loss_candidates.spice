* sizing candidates cut down to what the allowance edits touch

.param rg_finger_n=534 rg_finger_p=830
.param rc_n=157 rc_p=480
.param c_wire=0.29f
.param c_gate_n=0.22f c_gate_p=0.17f
.param c_miller_n=0.048f c_miller_p=0.026f
.param r_heads=0.049

.subckt gain_nfet d g s b w=40
.param nf={w/2}
Rg g gi {rg_finger_n/nf}
Rd d di {rc_n/w}
Rs s si {rc_n/w}
Cgw g b {c_gate_n*w}
Cgd g d {c_miller_n*w}
XM di gi si b sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf}
+ ad={0.14*w} as={0.14*w} pd={w+0.28*nf} ps={w+0.28*nf}
.ends gain_nfet

.subckt gain_pfet d g s b w=80
.param nf={w/4}
Rg g gi {rg_finger_p/nf}
Rd d di {rc_p/w}
Rs s si {rc_p/w}
Cgw g b {c_gate_p*w}
Cgd g d {c_miller_p*w}
XM di gi si b sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf={nf}
+ ad={0.14*w} as={0.14*w} pd={w+0.28*nf} ps={w+0.28*nf}
.ends gain_pfet

.subckt poly_res a b sub r=10k
Rheads a ah {r_heads*r}
XR ah b sub sky130_fd_pr__res_high_po w=1 l={max(0.5, (r - 299) / 325 - 0.247)}
.ends poly_res

.subckt drv_psplit in out vdd en vss wn=40 wp=80 wr=8 wsw=80 rf=10k rb=12.5k rref=10k cc=1p
Xrf out gn vss poly_res r={rf}
Xmn out gn sn vss gain_nfet w={wn}
Xmp out gp vdd vdd gain_pfet w={wp}
Cwire out vss {c_wire*(wn+wp)}
Xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l=0.15
Xpu bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends drv_psplit

.subckt drv_nsplit in out vdd en vss wn=40 wp=80 wr=4 wsw=80 rf=10k rb=12.5k rref=10k cc=1p
Xmr bias bias rs vss sky130_fd_pr__nfet_01v8 w={wr} l=0.15
.ends drv_nsplit
