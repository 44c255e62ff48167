* driver supply step from 0.9 to 1.1 times vdd: 10 mV tone, 50 ohm source, 0.25 pF load, enabled

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsource source 0 dc 0 ac 1 sin(0 10m 1.4g)
Rsource source in 50
Cload out 0 0.25p
Xdut in out en vdd 0 txdriver

.include benches/control/step.sp

.end
