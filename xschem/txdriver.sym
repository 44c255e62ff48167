v {xschem version=3.4.7 file_version=1.2
* written by xschem/symbol.tcl from the ports of xschem/txdriver.sch
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 95 -72 0 0 0.2 0.2 {}
P 4 5 90 -60 -90 -60 -90 60 90 60 90 -60 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=in dir=inout}
L 7 -110 -20 -90 -20 {}
T {in} -85 -24 0 0 0.2 0.2 {}
B 5 107.5 -22.5 112.5 -17.5 {name=out dir=inout}
L 7 110 -20 90 -20 {}
T {out} 85 -24 0 1 0.2 0.2 {}
B 5 -112.5 17.5 -107.5 22.5 {name=en dir=inout}
L 7 -110 20 -90 20 {}
T {en} -85 16 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 80 0 60 {}
T {vss} 4 46 0 0 0.2 0.2 {}
