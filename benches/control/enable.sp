* enable bench: start-up time after en rises

.param tone_hz = 1.4g
.param edge = {4 / tone_hz}
.csparam edge = {edge}

.control
* kept across the analyses
let supply_v = 0
let ac_gain_db = 0

op
let const.supply_v = v(vdd)

save v(in) v(out)
ac lin 1 1.4g 1.4g
let const.ac_gain_db = db(v(out) / v(in))

* The run ends just over 300 ns after the edge. Its 22.32 ps samples put
* 32 to a period within 0.01 %, which is close enough for the fit below.
option noinit
tran 22.32p 303.6n 0 22.32p
linearize out in
let step = time[1] - time[0]
let samples = 32
let periods = floor(length(out) / samples)
let before = floor(edge / (samples * step)) - 1
let final_periods = 70

* fit of offset, slope and tone over one period
let j = vector(samples)
let s = sin(2 * pi * j / samples)
let c = cos(2 * pi * j / samples)
let u = j - (samples - 1) / 2
let us = mean(u * s)
let uc = mean(u * c)
let fit_norm = mean(u * u) - 2 * (us ^ 2 + uc ^ 2)

if periods >= before + 2 + final_periods
  let vout_before_v = mean(out[before * samples, before * samples + samples - 1])
  print vout_before_v

  * The output moves by about a volt during start-up, and a slope leaks into
  * the sine term, so every period is fitted with an offset and a slope too.
  let period_gain = vector(periods)
  let period_end_ns = vector(periods)
  let k = 0
  while k < periods
    let first = k * samples
    let last = first + samples - 1
    let y = out[first, last]
    let slope = (mean(y * u) - 2 * (mean(y * c) * uc + mean(y * s) * us)) / fit_norm
    let out_tone = 2 * sqrt((mean(y * c) - slope * uc) ^ 2 + (mean(y * s) - slope * us) ^ 2)
    let y = in[first, last]
    let slope = (mean(y * u) - 2 * (mean(y * c) * uc + mean(y * s) * us)) / fit_norm
    let in_tone = 2 * sqrt((mean(y * c) - slope * uc) ^ 2 + (mean(y * s) - slope * us) ^ 2)
    let period_gain[k] = out_tone / in_tone
    let period_end_ns[k] = (time[last] + step - edge) * 1e9
    let k = k + 1
  end

  * final value over the last 50 ns
  let final_gain = mean(period_gain[periods - final_periods, periods - 1])
  if final_gain > 0
    let final_gain_db = db(final_gain)
    let gap_db = ac_gain_db - final_gain_db
    print final_gain_db
    print ac_gain_db
    print gap_db

    * An unsettled run ends further from the ac gain, which narrows the
    * window, so a run cut short can only report a longer time.
    let window_db = 1 - abs(gap_db)
    let high = final_gain * 10 ^ (window_db / 20)
    let low = final_gain * 10 ^ (-window_db / 20)
    let outside = (period_gain gt high) + (period_gain lt low)
    let settle_ns = vecmax(outside * period_end_ns)
    let held = abs(supply_v - vout_before_v) le 0.1
    let settled = abs(gap_db) le 0.1
    let working = final_gain_db ge 7
    if held & settled & working
      print settle_ns
    end
  end
end
.endc
