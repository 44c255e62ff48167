# The driver's CACE datasheet. Every row of signoff/txdriver.limits.toml is a
# parameter here, with the same name, figure, bound, unit, corners, conditions
# and samples; tests/datasheet.tcl holds the two files to each other.
name: txdriver
description: 1395-1400 MHz WMTS transmit pre-driver, a split-gate current-reuse inverter of 1.8 V devices
PDK: sky130A
cace_format: 5.2

authorship:
  designer: lestra-cells
  creation_date: 2026-12-23

paths:
  root: ..
  schematic: xschem
  layout: build/driver
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/datasheet

pins:
  in:
    description: RF input, 50 ohm source
    type: signal
    direction: inout
  out:
    description: RF output into 0.25 pF
    type: signal
    direction: inout
  en:
    description: enable, high to run
    type: digital
    direction: inout
    Vmin: vss
    Vmax: vdd
  vdd:
    description: supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  vss:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: process corner, with the passives' corner where the name gives one
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    unit: V
    typical: 1.8

parameters:
  gain:
    display: Gain
    description: voltage gain |v(out)/v(in)| at 1.4 GHz, 50 ohm source, 0.25 pF load, enabled
    spec:
      gain_db:
        display: Gain
        unit: dB
        minimum:
          value: 7
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [gain_db, null, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]
      temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  supply_current:
    display: Supply current
    description: quiescent supply current, enabled, no signal
    spec:
      idd_ma:
        display: Supply current
        unit: mA
        maximum:
          value: 3
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [idd_ma]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  swing_1db:
    display: Swing at 1 dB compression
    description: output swing, peak to peak, at the 1 dB compression point of a 1.4 GHz tone
    spec:
      swing_vpp:
        display: Swing
        unit: V
        minimum:
          value: 0.8
        typical:
          value: any
    tool:
      ngspice:
        template: tran.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [swing_vpp, null, null]
    conditions:
      corner:
        enumerate: [ss, ss_rc_high]
      temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.62]

  off_current:
    display: Off current
    description: supply current with the enable input low
    spec:
      idd_off_ua:
        display: Off current
        unit: uA
        maximum:
          value: 2
        typical:
          value: any
    tool:
      ngspice:
        template: leak.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [idd_off_ua, null]
    conditions:
      corner:
        enumerate: [ff, ff_rc_low]
      temperature:
        enumerate: [85]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  enable_settle:
    display: Start-up time
    description: time from the enable edge until the gain stays within 1 dB of its final value
    spec:
      settle_ns:
        display: Start-up time
        unit: ns
        maximum:
          value: 100
        typical:
          value: any
    tool:
      ngspice:
        template: enable.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [settle_ns]
    conditions:
      corner:
        enumerate: [ss, ss_rc_high]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [1.62]

  gain_mc:
    display: Gain, Monte Carlo
    description: mean minus three sigma of the gain over 40 fixed-seed process and mismatch samples
    spec:
      gain_db:
        display: Gain, mean minus 3 sigma
        unit: dB
        minimum:
          value: 7
    tool:
      ngspice:
        template: mc.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [null, sample_gain_db]
        collate: iterations
        script: three_sigma.py
        script_variables: [gain_db]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.62]
      iterations:
        display: Sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  s11:
    display: Input reflection
    description: input reflection at 1.4 GHz against 50 ohm
    spec:
      s11_db:
        display: S11
        unit: dB
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [null, s11_db, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  bandwidth:
    display: Bandwidth
    description: width of the band where the gain is within 3 dB of its peak
    spec:
      bw_3db_mhz:
        display: 3 dB bandwidth
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [null, null, bw_3db_mhz]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs, ss_rc_high, ff_rc_low]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  output_noise:
    display: Output noise
    description: output noise density at 1.4 GHz
    spec:
      vn_out_nv:
        display: Output noise
        unit: nV/rtHz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [vn_out_nv]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  supply_step:
    display: Supply step recovery
    description: time for the gain to return within 1 dB after a 1.62 to 1.98 V supply step
    spec:
      settle_ns:
        display: Recovery
        unit: ns
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: step.sch
        format: ascii
        suffix: .data
        spiceinit_path: cace/spiceinit
        variables: [settle_ns]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  area:
    display: Area
    description: bounding box of the driver's layout
    spec:
      area:
        display: Area
        unit: um2
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool: magic_area
