* tran bench: 1 dB compression from a stepped 1.4 GHz tone

* One small-signal step at small_amplitude, then 1 dB steps up from
* first_amplitude, steps in all, each settle + fourier periods long.
.param frequency = 1.4g
.param small_amplitude = 0.01
.param first_amplitude = 0.04
.param step_db = 1
.param settle = 12
.param fourier = 4
.param steps = 22
.csparam settle = {settle}
.csparam fourier = {fourier}
.csparam steps = {steps}
.csparam frequency = {frequency}

.control
save v(in) v(out)

* 32 points a period, so that every sum below runs over whole periods
let points = 32
let period = 1 / frequency
let length_per_step = settle + fourier
let stop = steps * length_per_step * period
let step = period / points
tran $&step $&stop 0 $&step
linearize out in

let total = steps * length_per_step * points
if length(out) < total
  echo the transient ended early, so no figure is printed
else
  let index = vector(length(out))
  let s = sin(2 * pi * index / points)
  let c = cos(2 * pi * index / points)
  let out_amplitude = vector(steps)
  let in_amplitude = vector(steps)

  * fundamentals over the last periods of each step
  let k = 0
  while k < steps
    let first = (k * length_per_step + settle) * points
    let last = (k + 1) * length_per_step * points - 1
    let out_s = mean(out[first, last] * s[first, last])
    let out_c = mean(out[first, last] * c[first, last])
    let in_s = mean(in[first, last] * s[first, last])
    let in_c = mean(in[first, last] * c[first, last])
    let out_amplitude[k] = 2 * sqrt(out_s ^ 2 + out_c ^ 2)
    let in_amplitude[k] = 2 * sqrt(in_s ^ 2 + in_c ^ 2)
    let k = k + 1
  end

  * the staircase, for the tanh check and the datasheet
  let k = 0
  while k < steps
    let in_v = in_amplitude[k]
    let out_v = out_amplitude[k]
    echo staircase $&k $&in_v $&out_v
    let k = k + 1
  end

  let gain = db(out_amplitude / in_amplitude)
  let small_gain_db = gain[0]
  let compression = small_gain_db - gain
  print small_gain_db

  * the first step compressed by 1 dB or more, interpolated in input dB from
  * the step before it
  let found = 0
  let k = 1
  while k < steps
    if found eq 0
      if compression[k] >= 1
        let found = k
      end
    end
    let k = k + 1
  end
  if found > 0
    let below = found - 1
    let fraction = (1 - compression[below]) / (compression[found] - compression[below])
    let in_below_db = db(in_amplitude[below])
    let in_found_db = db(in_amplitude[found])
    let in_1db_v = 10 ^ ((in_below_db + fraction * (in_found_db - in_below_db)) / 20)
    let swing_vpp = 2 * in_1db_v * 10 ^ ((small_gain_db - 1) / 20)
    print in_1db_v swing_vpp
  end
end
.endc
