* leakage paths of the disabled driver: each kit device alone, at the levels of the leak bench

* levels: sn as found, the other nets by their drop under vdd, all set by the test
Vvdd vdd 0 {vdd}
Vout out 0 {vdd - drop_out}
Vgn gn 0 {vdd - drop_gn}
Vgp gp 0 {vdd - drop_gp}
Vbias bias 0 {vdd - drop_bias}
Vrs rs 0 {vdd - drop_rs}
Vsn sn 0 {level_sn}

* Sizes are the schematic's. Every device reaches vss through a 0 V source of
* its own (sink_*) and vdd through a source at vdd of its own (feed_*), so that
* each path is read alone. The mirror's tied-off output and the pfet dummies
* have every terminal at vdd or bias, carry nothing and are left out.

* open series switches and reference switch
XMSW1 sn 0 sink_sw1 sink_sw1 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMSW2 sn 0 sink_sw2 sink_sw2 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMSR rs 0 sink_sr sink_sr sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vsink_sw1 sink_sw1 0 0
Vsink_sw2 sink_sw2 0 0
Vsink_sr sink_sr 0 0

* junctions to the substrate: the gain nfet, inverter B's nfet and the dummies on sn
XMNA out gn sn sink_na sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMNB feed_nb 0 sn sink_nb sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDN1 sn sn sn sink_dn1 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XDN2 sn sn sn sink_dn2 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vsink_na sink_na 0 0
Vsink_nb sink_nb 0 0
Vsink_dn1 sink_dn1 0 0
Vsink_dn2 sink_dn2 0 0

* feeds from vdd: the hold, the pull-up, the mirror reference and the gain pfet
* (inverter B's nfet is fed above)
XMHOLD out 0 feed_hold feed_hold sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMPU bias 0 feed_pu feed_pu sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMREF bias bias feed_ref feed_ref sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMPA out gp feed_pa feed_pa sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vfeed_hold feed_hold 0 {vdd}
Vfeed_pu feed_pu 0 {vdd}
Vfeed_ref feed_ref 0 {vdd}
Vfeed_pa feed_pa 0 {vdd}
Vfeed_nb feed_nb 0 {vdd}

.control
op
let switches_ua = (i(Vsink_sw1) + i(Vsink_sw2)) * 1e6
let reference_ua = i(Vsink_sr) * 1e6
let junctions_ua = (i(Vsink_na) + i(Vsink_nb) + i(Vsink_dn1) + i(Vsink_dn2)) * 1e6
let leak_paths_ua = switches_ua + reference_ua + junctions_ua
let hold_ua = -i(Vfeed_hold) * 1e6
let feeds_ua = -(i(Vfeed_hold) + i(Vfeed_pu) + i(Vfeed_ref) + i(Vfeed_pa) + i(Vfeed_nb)) * 1e6
print switches_ua reference_ua junctions_ua leak_paths_ua hold_ua feeds_ua
.endc

.end
