# Limits are the locked table of signoff/vref.limits.toml, row for row, and
# tests/test_specmatch.tcl holds them equal. Units stay in the display text
# because CACE scales a limit by its unit's prefix (1.0 nA becomes 1e-9)
# while the benches print each figure in the unit that its name carries.
# stretch, samples and statistic are our own keys, read by tools/specrun.tcl.
# CACE needs ROOT, the project's root, in its environment, as signoff gives
# the decks that the templates include.

name: vref
description: Hybrid BJT-CMOS picowatt voltage reference, about 0.75 V from a 1.5 V to 5.0 V supply
PDK: sky130A
cace_format: 5.2

authorship:
  company: Errwell

paths:
  root: ..
  schematic: cells/vref
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/cace/doc

# PINS
pins:
  VDD:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.5
    Vmax: 5.0
  VSS:
    description: Ground, substrate and pnp collector
    type: ground
    direction: inout
  VREF:
    description: Reference output, no load beyond a gate
    type: signal
    direction: output

# CONDITIONS
# The five corners of the locked table, each at 3.3 V and 27 C.
default_conditions:
  vdd:
    description: Supply voltage
    display: VDD (V)
    typical: 3.3
  corner:
    description: Process corner
    display: Corner
    enumerate: [tt, ss, ff, sf, fs]
  temperature:
    description: Ambient temperature
    display: Temperature (C)
    typical: 27

# BINDING ROWS
parameters:
  tc:
    display: Temperature coefficient (ppm/C)
    description: box-method temperature coefficient, -20 to 125 C
    spec:
      tc_ppm:
        maximum:
          value: 150
    tool:
      ngspice:
        template: tc.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [tc_ppm, tc150_ppm]

  spread:
    display: Output spread (ratio)
    description: output spread at 27 C, 3 sigma of at most 5% of the mean
    samples: 40
    statistic: sigma/mean
    conditions:
      corner:
        enumerate: [tt]
      iterations:
        minimum: 1
        maximum: 40
        step: linear
    spec:
      vref:
        maximum:
          value: 0.0166666
    tool:
      ngspice:
        template: mc.sch
        spiceinit_path: cace/spiceinit
        collate: iterations
        variables: [null]
        script: vref_figures.py
        script_variables: [vref]

  line:
    display: Line sensitivity (%/V)
    description: line sensitivity from 1.5 V to 5.0 V
    spec:
      line_pct_v:
        maximum:
          value: 1.0
    tool:
      ngspice:
        template: line.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [line_pct_v]

  idd:
    display: Supply current (nA)
    description: supply current at 27 C
    spec:
      idd_na:
        maximum:
          value: 1.0
    tool:
      ngspice:
        template: idd.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [idd_na]

  startup:
    display: Start-up time (ms)
    description: within 1% of final after a 1 ms ramp to 1.5 V
    conditions:
      corner:
        description: the specification names the slow corner
        enumerate: [ss]
      vdd:
        typical: 1.5
    spec:
      settle_ms:
        maximum:
          value: 300
    tool:
      ngspice:
        template: startup.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [settle_ms]

  area:
    display: Area (um2)
    description: drawn area including guard rings
    spec:
      area:
        maximum:
          value: 12000
    tool: magic_area

# STRETCH ROWS
  tc150:
    display: Temperature coefficient to 150 C (ppm/C)
    description: box-method temperature coefficient, -20 to 150 C
    stretch: true
    spec:
      tc150_ppm:
        maximum:
          value: 150
    tool:
      ngspice:
        template: tc.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [tc_ppm, tc150_ppm]

  idd125:
    display: Supply current at 125 C (nA)
    description: supply current at 125 C
    stretch: true
    conditions:
      temperature:
        enumerate: [125]
    spec:
      idd_na:
        maximum:
          value: 20
    tool:
      ngspice:
        template: idd.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [idd_na]

  psrr:
    display: Supply rejection at 100 Hz (dB)
    description: supply rejection at 100 Hz
    stretch: true
    spec:
      psrr100_db:
        minimum:
          value: 40
    tool:
      ngspice:
        template: psrr.sch
        spiceinit_path: cace/spiceinit
        variables: [null]
        script: vref_figures.py
        script_variables: [psrr100_db]
