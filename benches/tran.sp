* driver 1 dB compression: a 1.4 GHz tone stepped up in 1 dB steps in one transient, 50 ohm source, 0.25 pF load

* The envelope changes only at whole periods, where the sine crosses zero, so
* the source never jumps.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Bsource source 0 V = sin(2 * pi * {frequency} * time) * (time < {(settle + fourier) / frequency} ? {small_amplitude} : {first_amplitude} * pow(10, (floor(time * {frequency / (settle + fourier)}) - 1) * {step_db / 20}))
Rsource source in 50
Cload out 0 0.25p
Xdut in out en vdd 0 txdriver

.include benches/control/tran.sp

.end
