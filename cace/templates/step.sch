v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver supply step from 0.9 to 1.1 times vdd: 10 mV tone, 50 ohm source, 0.25 pF load, enabled} -240 -220 0 0 0.4 0.4 {}
C {txdriver.sym} 400 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} 290 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 290 20 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l5 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Ven value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 0 0 0 {name=Vsource value="dc 0 ac 1 sin(0 10m 1.4g)" savecurrent=false}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/res.sym} 100 0 0 0 {name=Rsource value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l12 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 100 30 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/capa.sym} 600 0 0 0 {name=Cload value=0.25p footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -240 140 0 0 {name=measure only_toplevel=false value="
.include CACE\{root\}/build/cace/corners/CACE\{corner\}.spice
.option seed=1 klu
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/control/step.sp

* for CACE: recovery time in s
.control
let cace_settle = settle_ns * 1e-9
echo \\"$&cace_settle\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
