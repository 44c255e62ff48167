* step bench: gain settling after a supply step from 0.9 to 1.1 times vdd

.csparam supply = {vdd}

.control
save v(out) v(in)

* Periods of 32 samples. The run is 140 ns because the pfet gate settles
* through Rb into its coupling capacitor with about 17 ns on the extraction at
* tt, and the final value over the last 70 periods must come within about
* 0.01 dB of the settled gain, or settle_ns moves with the run length.
let periods = 196
let edge_periods = 5
let final_periods = 70
let n = 32
let sample = 22.32e-12
let low = 0.9 * supply
let high = 1.1 * supply
let edge = edge_periods * n * sample
let top = edge + 20e-12
let stop = periods * n * sample
let last = periods * n - 1

* Made here, the vector lives in the constants plot, which the transient's
* plot can still read.
let ac_gain = 0

* settled gain at the upper supply
alter vdd dc = $&high
ac lin 1 1.4g 1.4g
let const.ac_gain = abs(v(out) / v(in))

* The transient starts from the operating point at the lower supply, and the
* step comes at the end of a whole period. The operating point takes the dc
* value, not the waveform's first point, so both are set.
alter vdd dc = $&low
alter @vdd[pwl] = [ 0 $&low $&edge $&low $&top $&high ]
tran 22.32p $&stop 0 22.32p
linearize out in

if length(out) gt last
  * A window m holds samples m+1 .. m+n, and is a whole period when n divides
  * m+1. u is the slope term.
  let k = vector(length(out))
  let s = sin(2 * pi * k / n)
  let c = cos(2 * pi * k / n)
  let u = k - n * floor(k / n) - (n - 1) / 2
  let j = vector(n)
  let us = mean((j - (n - 1) / 2) * sin(2 * pi * j / n)) * n
  let uc = mean((j - (n - 1) / 2) * cos(2 * pi * j / n)) * n
  let norm = mean((j - (n - 1) / 2) ^ 2) * n - 2 / n * (us * us + uc * uc)
  let upper = last - n

  * Both levels move with the supply, and a slope leaks into a period's sine
  * term, so each period is fitted with an offset and a slope as well as the tone.
  foreach name out in
    let sum_s = avg($name * s) * (k + 1)
    let sum_c = avg($name * c) * (k + 1)
    let sum_u = avg($name * u) * (k + 1)
    let ps = sum_s[n, last] - sum_s[0, upper]
    let pc = sum_c[n, last] - sum_c[0, upper]
    let pu = sum_u[n, last] - sum_u[0, upper]
    let slope = (pu - (ps * us + pc * uc) * 2 / n) / norm
    let amplitude_$name = 2 / n * sqrt((ps - slope * us) ^ 2 + (pc - slope * uc) ^ 2)
  end

  * per-period gain, final value and settling
  if (vecmin(amplitude_in) gt 1e-6) and (vecmin(amplitude_out) gt 1e-6) and (ac_gain gt 0)
    let gain = amplitude_out / amplitude_in
    let m = vector(length(gain))
    let whole = floor((m + 1) / n) - floor(m / n)
    let ends_ns = ((m + n + 1) * sample - edge) * 1e9
    let final = whole * (m ge (periods - final_periods) * n - 1)
    let final_gain = mean(final * gain) / mean(final)
    let ac_gain_db = db(ac_gain)
    let gain_before_db = db(gain[(edge_periods - 1) * n - 1])
    let final_gain_db = db(final_gain)
    print ac_gain_db
    print gain_before_db
    print final_gain_db

    * settle_ns is printed only when the final value lies within 0.1 dB of the
    * ac gain, so that a run that ends before the gain has settled gives none.
    let outside = (gain gt final_gain * 10 ^ (1 / 20)) + (gain lt final_gain * 10 ^ (-1 / 20))
    if abs(final_gain_db - ac_gain_db) le 0.1
      let first = edge_periods * n - 1
      let settle_ns = vecmax(whole[first, upper] * outside[first, upper] * ends_ns[first, upper])
      print settle_ns
    end
  end
end
.endc
