# The driver at the crossings of the ranges

The locked corners pair each process extreme with one passive extreme (`ss_rc_high` and
`ff_rc_low`) or with typical passives. A real wafer can also put a slow-fast process
beside low-ohmic resistors and high capacitance, so `make crossings` runs the two
shortest benches that bear on the binding rows at every pairing that the ranges allow
(DR8). It runs outside CI on signoff's rc extraction of the driver, with the runner
(`runner/run.tcl`) on the datasheet's `gain` and `enable_settle` rows.

| bench | processes | resistors | capacitors | temperatures | supply | points |
|---|---|---|---|---|---|---|
| ac (gain row) | ss, sf, fs, ff | high, low | high, low | -40 C, 85 C | 1.62 V | 32 |
| enable (start-up row) | ss, sf, fs, ff | high | high, low | -40 C, 85 C | 1.62 V | 16 |

Each crossing is named after its parts, for example `sf_res_high_cap_low`, and
`cace/corners.tcl` writes its models from the kit's continuous parameter files as
signoff builds its corners. The enable bench runs at the high-resistance half because
Rref and Rb set the bias current and the charging of the gate nets. A run of the other
half, made once with the runner on the same netlist, shows that it is faster: its
slowest point is 61.4 ns (`sf_res_low_cap_high`, -40 C), against 82.1 ns for the slow
half.

## Results

The figures come from `make crossings` at commit ef76917, which took 4 min 4 s on the
development machine's eight cores, nearly all of it in the enable points.

| row | limit | worst crossing | point | locked corner beside it |
|---|---|---|---|---|
| gain | at least 7 dB | 8.638 dB | ss, res high, cap low, -40 C, 1.62 V | 8.732 dB at `ss_rc_high` |
| enable_settle | at most 100 ns | 82.14 ns | sf, res high, cap high, -40 C, 1.62 V | 80.71 ns at `ss_rc_high` |

No crossing misses a row, so no own row is added. Two crossings are worse than every
locked corner, and both are kept here rather than in `signoff/txdriver.toml`:

- Low capacitance with high resistance costs 0.09 dB of gain at ss, -40 C, because the
  MIM coupling capacitors shrink against the gate capacitance they feed. The row still
  has 1.64 dB of margin there.
- An sf wafer with both passives high starts 1.4 ns slower than `ss_rc_high`, because the
  slow pfet charges `gp` through Rb. The row still has 17.9 ns of margin, but the point
  lies 2.1 ns beyond our own 80 ns target of the sizing study (`own:sizing_pick` in
  `signoff/pending`).

High resistance costs about 1 dB of gain in every process, because Rref then sets a
lower bias current. The slow-nfet processes (ss, sf) lose most at -40 C and the fast ones
(ff, fs) at 85 C, and every low-capacitance crossing is about 0.1 dB below its
high-capacitance twin. With high resistors, high capacitance adds 14 to 16 ns to the
start-up at -40 C in every process.

The two runs reproduce signoff's figures at the locked corner that they contain:
`ss_res_high_cap_high` at -40 C gives 8.7319 dB and 80.709 ns, which are signoff's
`ss_rc_high` figures to the digits printed.
