* ac bench: gain, input match and bandwidth

.control
save v(in) v(out)

* the band: 1.395 to 1.400 GHz in 1 MHz steps, the last point at 1.4 GHz
ac lin 6 1.395g 1.4g
let gain = db(v(out) / v(in))
let last = length(gain) - 1
let gain_db = gain[last]
let gain_band_min_db = vecmin(gain)

* With a 1 V source behind 50 ohm, 2 v(in) - 1 is the reflection coefficient
let s11_db = db(2 * v(in)[last] - 1)
print gain_db gain_band_min_db s11_db

* Bandwidth: the first and last points within 3 dB of the peak, each edge
* interpolated in log frequency to the next point outside. A band that reaches
* an end of the sweep has no width here, and nothing is printed, because a
* failed measure would void the gain printed above.
ac dec 40 1meg 40g
let wide = db(v(out) / v(in))
let hertz = real(frequency)
let corner_db = vecmax(wide) - 3
let count = length(wide)
let first = -1
let final = -1
let index = 0
while index < count
  if wide[index] >= corner_db
    if first < 0
      let first = index
    end
    let final = index
  end
  let index = index + 1
end
if first > 0 & final < count - 1
  let below = first - 1
  let above = final + 1
  let f_low_hz = hertz[below] * (hertz[first] / hertz[below]) ^ ((corner_db - wide[below]) / (wide[first] - wide[below]))
  let f_high_hz = hertz[final] * (hertz[above] / hertz[final]) ^ ((corner_db - wide[final]) / (wide[above] - wide[final]))
  let bw_3db_mhz = (f_high_hz - f_low_hz) / 1e6
  print f_low_hz f_high_hz bw_3db_mhz
end
.endc
