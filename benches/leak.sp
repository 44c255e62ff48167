* driver off current and output level: disabled, 50 ohm source at 0 V, 0.25 pF load

Vdd vdd 0 {vdd}
Ven en 0 0
Vsource source 0 0
Rsource source in 50
Cload out 0 0.25p
Xdut in out en vdd 0 txdriver

.include benches/control/leak.sp

.end
