* driver output noise density at 1.4 GHz: 50 ohm source, 0.25 pF load, enabled

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsource source 0 dc 0 ac 1
Rsource source in 50
Cload out 0 0.25p
Xdut in out en vdd 0 txdriver

.include benches/control/noise.sp

.end
