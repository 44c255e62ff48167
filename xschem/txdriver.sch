v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain inverter (inverter A of inv_cc)} 60 -205 0 0 0.3 0.3 {layer=4}
T {Rb1 to Rb5: res_high_po_0p69, L = 4.185 each} -60 -285 0 0 0.3 0.3 {layer=4}
T {mirror output, tied off} 860 0 0 0 0.3 0.3 {layer=4}
T {gate pull-up} 1180 0 0 0 0.3 0.3 {layer=4}
T {mirror dummies} 940 110 0 0 0.3 0.3 {layer=4}
T {output hold} 420 -40 0 0 0.3 0.3 {layer=4}
T {series switches} -200 420 0 0 0.3 0.3 {layer=4}
T {inverter B of inv_cc, tied off} -1100 140 0 0 0.3 0.3 {layer=4}
T {dummies of inv_cc} -740 140 0 0 0.3 0.3 {layer=4}
N 20 -70 20 70 {}
N 20 0 260 0 {}
N 260 0 400 0 {}
N 400 0 480 0 {}
N 20 -160 20 -130 {}
N 20 -100 110 -100 {}
N 20 100 110 100 {}
N 20 130 20 180 {}
N 20 180 20 230 {}
N 20 230 20 270 {}
N -30 -100 -20 -100 {}
N -100 -100 -30 -100 {}
N -200 -100 -100 -100 {}
N -30 100 -20 100 {}
N -200 100 -30 100 {}
N -200 -40 -200 0 {}
N -200 0 -200 40 {}
N -440 0 -200 0 {}
N -40 -300 -20 -300 {}
N 40 -300 60 -300 {}
N 120 -300 140 -300 {}
N 200 -300 220 -300 {}
N -100 -300 -100 -100 {}
N -70 -340 -70 -320 {}
N 10 -340 10 -320 {}
N 90 -340 90 -320 {}
N 170 -340 170 -320 {}
N 250 -340 250 -320 {}
N -70 -340 250 -340 {}
N 280 -300 600 -300 {}
N 600 -300 600 -40 {}
N 600 -40 720 -40 {}
N 720 -40 760 -40 {}
N 800 -100 860 -100 {}
N 860 -100 920 -100 {}
N 860 -100 860 -40 {}
N 760 -70 760 -40 {}
N 760 -40 860 -40 {}
N 670 -100 760 -100 {}
N 960 -100 1050 -100 {}
N 960 -70 960 -50 {}
N 1140 -100 1160 -100 {}
N 1200 -70 1200 -50 {}
N 1200 -100 1290 -100 {}
N 760 -170 760 -130 {}
N 960 -170 960 -130 {}
N 1200 -170 1200 -130 {}
N 760 -170 960 -170 {}
N 960 -170 1200 -170 {}
N 920 200 940 200 {}
N 980 150 980 170 {}
N 980 230 980 250 {}
N 980 200 1070 200 {}
N 1180 200 1200 200 {}
N 1240 150 1240 170 {}
N 1240 230 1240 250 {}
N 1240 200 1330 200 {}
N 760 30 760 50 {}
N 760 110 760 130 {}
N 760 190 760 210 {}
N 760 -40 760 -30 {}
N 720 0 740 0 {}
N 720 80 740 80 {}
N 720 160 740 160 {}
N 720 240 740 240 {}
N 720 0 720 240 {}
N 760 270 760 300 {}
N 760 300 760 330 {}
N 700 360 720 360 {}
N 760 390 760 410 {}
N 760 360 850 360 {}
N 260 90 260 110 {}
N 260 170 260 190 {}
N 260 250 260 270 {}
N 260 0 260 30 {}
N 220 60 240 60 {}
N 220 140 240 140 {}
N 220 220 240 220 {}
N 220 300 240 300 {}
N 220 60 220 300 {}
N 260 330 260 350 {}
N 340 -100 360 -100 {}
N 400 -150 400 -130 {}
N 400 -100 490 -100 {}
N 400 -70 400 0 {}
N -240 230 20 230 {}
N -240 230 -240 270 {}
N -300 300 -280 300 {}
N -40 300 -20 300 {}
N -240 300 -150 300 {}
N 20 300 110 300 {}
N -240 330 -240 380 {}
N 20 330 20 380 {}
N -240 380 20 380 {}
N -1080 240 -1060 240 {}
N -1020 190 -1020 210 {}
N -1020 270 -1020 290 {}
N -1020 240 -930 240 {}
N -1080 400 -1060 400 {}
N -1020 350 -1020 370 {}
N -1020 430 -1020 450 {}
N -1020 400 -930 400 {}
N -820 240 -800 240 {}
N -760 190 -760 210 {}
N -760 270 -760 290 {}
N -760 240 -670 240 {}
N -560 240 -540 240 {}
N -500 190 -500 210 {}
N -500 270 -500 290 {}
N -500 240 -410 240 {}
N -820 400 -800 400 {}
N -760 430 -760 450 {}
N -760 350 -760 370 {}
N -760 400 -670 400 {}
N -560 400 -540 400 {}
N -500 430 -500 450 {}
N -500 350 -500 370 {}
N -500 400 -410 400 {}
C {devices/iopin.sym} -440 0 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 480 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -1080 -300 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -1080 -270 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -1080 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
W=60
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA
W=40
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 110 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 110 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l9 sig_type=std_logic lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -70 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 70 2 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -30 -100 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} -30 100 0 0 {name=l11 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po_0p69.sym} -70 -300 1 0 {name=Rb1
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po_0p69.sym} 10 -300 1 0 {name=Rb2
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po_0p69.sym} 90 -300 1 0 {name=Rb3
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po_0p69.sym} 170 -300 1 0 {name=Rb4
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1
hide_texts=true}
C {sky130_fd_pr/res_high_po_0p69.sym} 250 -300 1 0 {name=Rb5
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1
hide_texts=true}
C {devices/lab_pin.sym} -70 -340 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 720 -40 0 0 {name=l13 sig_type=std_logic lab=bias}
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 1 {name=MREF
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -100 0 0 {name=MOUT
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -100 0 0 {name=MPU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1290 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MD1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=MD2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 200 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 150 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 250 0 1 {name=l23 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l27 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1330 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 0 0 0 {name=Rref1
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 80 0 0 {name=Rref2
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 160 0 0 {name=Rref3
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 240 0 0 {name=Rref4
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 240 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 360 0 0 {name=MSR
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 300 0 1 {name=l30 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 700 360 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 760 410 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 360 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 60 0 0 {name=Rf1
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 140 0 0 {name=Rf2
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 220 0 0 {name=Rf3
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 260 300 0 0 {name=Rf4
L=4.185
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 350 0 1 {name=l35 sig_type=std_logic lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MHOLD
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l36 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 490 -100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=MSW1
W=40
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSW2
W=40
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -300 300 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -40 300 0 0 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -150 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -240 380 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1040 240 0 0 {name=MPB
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1040 400 0 0 {name=MNB
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 290 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -930 240 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1020 350 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 450 0 1 {name=l50 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -930 400 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -780 240 0 0 {name=DP1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -820 240 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 190 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 290 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -670 240 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -520 240 0 0 {name=DP2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 240 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 190 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -500 290 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -410 240 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -780 400 0 0 {name=DN1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -820 400 0 0 {name=l60 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -760 450 0 1 {name=l61 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -760 350 0 1 {name=l62 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -670 400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -520 400 0 0 {name=DN2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -560 400 0 0 {name=l64 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -500 450 0 1 {name=l65 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -500 350 0 1 {name=l66 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -410 400 0 1 {name=l67 sig_type=std_logic lab=vss}
