* Behavioural stand-ins for the start-up and compression decks

* Output at vdd while en is low; after en rises, a level and a gain on v(in)
* that both grow as 1 - exp(-t/tau)
.subckt standin_rise in out vdd en vss gain=4 tau=10n level=0.9
Bon on vss v = v(en, vss) / v(vdd, vss)
Rtau on grown 1k
Ctau grown vss {tau / 1k}
Bout out vss v = v(vdd, vss) + v(grown, vss) * ({level} - v(vdd, vss) + {gain} * v(in, vss))
.ends standin_rise

* Soft limiter: out = level + top * tanh(gain * v(in) / top)
.subckt standin_tanh in out vdd en vss gain=4 top=0.5 level=0.9
Bout out vss v = {level} + {top} * tanh({gain} * v(in, vss) / {top})
.ends standin_tanh

.subckt standin_linear in out vdd en vss gain=4 level=0.9
Bout out vss v = {level} + {gain} * v(in, vss)
.ends standin_linear
