# A datasheet with an unclosed flow list and a key indented out of line
name: txdriver
PDK: sky130A
cace_format: 5.2

parameters:
  gain:
    spec:
      gain_db:
        unit: dB
        minimum:
          value: 7
    tool:
      ngspice:
        template: ac.sch
        variables: [gain_db, null, null
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]
       temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.62, 1.8, 1.98]
