* Driver candidates for the sizing study, at transistor level with the kit's
* devices. Every gain device carries the layout allowance: gate, source and
* drain resistance per finger or per um of width, drain and source junctions as
* our generators draw them, and wiring capacitance on the output.
*
* Gain devices and switches have 2 um (nfet) and 4 um (pfet) fingers, so their
* widths must be whole multiples of those. Mirror references are single fets.

* layout allowance: gate resistance per finger from the gate bench, contact
* resistance per um of width from the switch (nfet) and scaled by the p+ to n+
* licon ratio (pfet), wiring on the output per um of gain device width from
* outa of the extracted inv_cc default (35 fF for 120 um)
.param rg_finger_n=534 rg_finger_p=830
.param rc_n=157 rc_p=480
.param c_wire=0.29f

* Wiring from each gain gate to ground and to the drain, per um of the device's
* width, from the extracted driver at ss_rc_high, 1.62 V, -40 C (gn 8.9 and
* 1.9 fF at 40 um, gp 10.2 and 1.6 fF at 60 um; doc/txdriver.md). The first
* allowance left them out and was 0.18 dB optimistic there. The switches, drawn
* with the same subcircuit, carry them too.
.param c_gate_n=0.22f c_gate_p=0.17f
.param c_miller_n=0.048f c_miller_p=0.026f

* Magic counts the resistors' head contacts again on top of the kit's model,
* so signoff's extraction reads every res_high_po about 4.9 % high
* (doc/res_fb.md); Rref's share costs the stage 4 % of its current
.param r_heads=0.049

* gain nfet: W in um, 2 um fingers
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

* gain pfet: W in um, 4 um fingers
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

* res_high_po at 1 um width, drawn length from the nominal value
.subckt poly_res a b sub r=10k
Rheads a ah {r_heads*r}
XR ah b sub sky130_fd_pr__res_high_po w=1 l={max(0.5, (r - 299) / 325 - 0.247)}
.ends poly_res

* cap_mim_m3_1, square plate from the nominal value
.subckt mim_cap top bot c=1p
XC top bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(c / 2e-15)} l={sqrt(c / 2e-15)}
.ends mim_cap

* The thesis's self-biased inverter: gates tied, feedback from the output
.subckt amp_thesis in out vdd vss sn wn=40 wp=80 rf=10k cc=1p
Xcc in g mim_cap c={cc}
Xrf out g vss poly_res r={rf}
Xmn out g sn vss gain_nfet w={wn}
Xmp out g vdd vdd gain_pfet w={wp}
Cwire out vss {c_wire*(wn+wp)}
.ends amp_thesis

* the same with its series switch, as a driver
.subckt drv_thesis in out vdd en vss wn=40 wp=80 wsw=80 rf=10k cc=1p
Xamp in out vdd vss sn amp_thesis wn={wn} wp={wp} rf={rf} cc={cc}
Xsw sn en vss vss gain_nfet w={wsw}
Xhold out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends drv_thesis

* Split-gate current reuse, pfet mirror: the nfet gate is self-biased from the
* output, the pfet gate is AC-coupled and DC-biased from a pfet mirror whose
* reference current is set by rref
.subckt drv_psplit in out vdd en vss wn=40 wp=80 wr=8 wsw=80 rf=10k rb=12.5k rref=10k cc=1p
Xccn in gn mim_cap c={cc}
Xccp in gp mim_cap c={cc}
Xrf out gn vss poly_res r={rf}
Xrb bias gp vss poly_res r={rb}
Xmn out gn sn vss gain_nfet w={wn}
Xmp out gp vdd vdd gain_pfet w={wp}
Xsw sn en vss vss gain_nfet w={wsw}
Cwire out vss {c_wire*(wn+wp)}
* reference branch, its series switch, and the pull-up that turns the pfet off
Xmr bias bias vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l=0.15
Xrref bias rs vss poly_res r={rref}
Xsr rs en vss vss gain_nfet w=4
Xpu bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* hold on the output while disabled
Xhold out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends drv_psplit

* Split-gate current reuse, nfet mirror: the pfet gate is self-biased from the
* output, the nfet gate is AC-coupled and DC-biased from an nfet mirror whose
* reference current is set by rref
.subckt drv_nsplit in out vdd en vss wn=40 wp=80 wr=4 wsw=80 rf=10k rb=12.5k rref=10k cc=1p
Xccn in gn mim_cap c={cc}
Xccp in gp mim_cap c={cc}
Xrf out gp vss poly_res r={rf}
Xrb bias gn vss poly_res r={rb}
Xmn out gn sn vss gain_nfet w={wn}
Xmp out gp vdd vdd gain_pfet w={wp}
Xsw sn en vss vss gain_nfet w={wsw}
Cwire out vss {c_wire*(wn+wp)}
* reference branch and its series switch
Xrref vdd bias vss poly_res r={rref}
Xmr bias bias rs vss sky130_fd_pr__nfet_01v8 w={wr} l=0.15
Xsr rs en vss vss gain_nfet w=4
.ends drv_nsplit
