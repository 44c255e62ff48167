* driver start-up: en steps high with a 10 mV 1.4 GHz tone at the 50 ohm source, 0.25 pF load

* op and ac take the dc level of en (enabled), while the transient starts
* from the pulse's low level, which is the settled disabled state
Vdd vdd 0 {vdd}
Ven en 0 dc {vdd} pulse(0 {vdd} {edge} 20p 20p 1 2)
Vsource source 0 dc 0 ac 1 sin(0 10m {tone_hz})
Rsource source in 50
Cload out 0 0.25p
Xdut in out en vdd 0 txdriver

.include benches/control/enable.sp

.end
