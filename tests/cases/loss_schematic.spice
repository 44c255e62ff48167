* schematic with other multi-finger fets, some named like XMPA and XMREF, ahead of them
.subckt txdriver in out en vdd vss
XMNA out gn sn vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMOUT vdd bias vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMPAB out gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMPA out gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMREF2 bias bias vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XMREF bias bias vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
.ends txdriver
