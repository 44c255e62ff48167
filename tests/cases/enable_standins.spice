* Behavioural stand-ins of the driver for the start-up bench

* While en is low, out sits drop under the supply with no gain. After en rises
* the gain on v(in) grows as 1 - exp(-t/tau) to gain, and out's level moves to
* level. With over set, a slower term of time constant slow follows, so the
* gain ends over (above, or under when negative) and decays to gain. A gain
* dip of the given depth lasts 2 ns from dip_at.
.subckt enable_standin in out en vdd vss gain=4 tau=10n level=0.9 drop=0 over=0 slow=50n dip_at=1 dip=0.5
Bon on vss v = v(en, vss) / v(vdd, vss)
Rfast on fast 1k
Cfast fast vss {tau / 1k}
Rslow on late 1k
Cslow late vss {slow / 1k}
Vdip notch vss pulse(0 1 {dip_at} 100p 100p 2n 1)
Bgain g vss v = v(fast, vss) * (1 + {over} * (1 - v(late, vss))) * (1 - {dip} * v(notch, vss))
Bout out vss v = v(vdd, vss) - {drop} + v(fast, vss) * ({level} + {drop} - v(vdd, vss)) + {gain} * v(g, vss) * v(in, vss)
.ends enable_standin
