v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {txdriver gain at 1.4 GHz: 50 ohm source, 0.25 pF load, enabled} -240 -220 0 0 0.4 0.4 {}
T {The netlist's folder must hold txdriver_kit.spice (models, .temp and the vdd parameter)
and txdriver_dut.spice (a .subckt txdriver, transistors or model). Netlist with txdriver.sym
matched by xschem_libs, or xschem adds an empty .subckt txdriver of its own.} -240 -180 0 0 0.25 0.25 {}
C {txdriver.sym} 400 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} 290 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 290 20 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vsource value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/res.sym} 100 0 0 0 {name=Rsource value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l12 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 100 30 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/capa.sym} 600 0 0 0 {name=Cload value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -240 140 0 0 {name=gain only_toplevel=true value="
.include txdriver_kit.spice
.include txdriver_dut.spice
.option klu

.control
save v(in) v(out)
ac lin 1 1.4g 1.4g
let gain_db = db(v(out) / v(in))
print gain_db
.endc
"}
