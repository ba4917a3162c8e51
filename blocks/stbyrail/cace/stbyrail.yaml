# CACE datasheet of stbyrail, in the format of CACE 2.13.0 (cace_format 5.2).
# Every limit equals the specification's row of the same name, and
# tests/test_datasheet.py compares the two. CACE itself judges a spec entry by
# its calculation over the runs; `ligret bench` judges each row over its runs.
name: stbyrail
description: standby-rail regulator that holds the array's supply at Vret in standby
PDK: sky130A
cace_format: 5.2

authorship:
  designer: LIGRET
  company: LIGRET
  creation_date: 2026-12-25
  license: null

paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: cace/templates
  runs: runs

pins:
  VDD:
    description: supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
  VRAIL:
    description: the array's supply, VDD outside standby and Vret in standby
    type: power
    direction: output
  STBY:
    description: standby request, high for standby
    type: signal
    direction: input

# The corner names the section of the kit's combined model library.
default_conditions:
  corner:
    display: Corner
    description: process corner, a section of sky130.lib.spice
    enumerate: [tt, ss, ff, sf, fs]
  vdd:
    display: Supply
    description: supply of the rail, and the level of STBY when high
    unit: V
    typical: 1.8
  temperature:
    display: Temperature
    description: ambient temperature
    unit: °C
    typical: 27
  seed:
    display: Seed
    description: ngspice seed of the mismatch sample
    typical: 1

tools:
  rail: &rail_tool
    ngspice:
      template: tb_rail.sch
      format: ascii
      suffix: .data
      variables: [band_mv, error_mv, standby_ratio, draw_na, entry_ms, return_us, vrail_mv, bank_standby_na,
                  bank_active_na, step_us, standby_ms]
      spiceinit_path: cace/spiceinit
  step: &step_tool
    ngspice:
      template: tb_step.sch
      format: ascii
      suffix: .data
      variables: [vstep_mv, dip_mv, overshoot_mv, rise_mv, settle_us, step_na, bank_na]
      spiceinit_path: cace/spiceinit

# One parameter a bench. The rows of the specification on that bench's
# figures are the bench's spec entries and its `rows` list.
parameters:
  rail:
    display: Standby rail
    description: >-
      100 us at VDD, 10 to 100 ms in standby and 300 us back at VDD, with a bank of 65,536 extracted
      cells, half in each state, on VRAIL; the standby and the step shorten as the bank's active current
      rises; Vret and the floor come from blocks/stbyrail/vret.spice
    tool: *rail_tool
    spec:
      band_mv:
        display: Distance of the rail inside the guard band
        unit: mV
        minimum:
          value: 0
      error_mv:
        display: Largest distance of the settled rail from Vret
        unit: mV
        typical:
          value: any
      standby_ratio:
        display: Standby current from VDD over the bank's current at VDD
        unit: x
        maximum:
          value: 1.0
      draw_na:
        display: Current of the rail itself in standby
        unit: nA
        typical:
          value: any
      entry_ms:
        display: Time from STBY high to the rail inside the band
        unit: ms
        typical:
          value: any
      return_us:
        display: Time from STBY low to the rail at 90% of VDD
        unit: us
        typical:
          value: any
      vrail_mv:
        display: Rail at the end of standby
        unit: mV
        typical:
          value: any
      bank_standby_na:
        display: Bank current at the end of standby
        unit: nA
        typical:
          value: any
      bank_active_na:
        display: Bank current at VDD before standby
        unit: nA
        typical:
          value: any
      step_us:
        display: Cap on the time step of the run
        unit: us
        typical:
          value: any
      standby_ms:
        display: Length of the standby
        unit: ms
        typical:
          value: any
    rows:
      - {name: rail_band, figure: rail.band_mv, min: 0, unit: mV}
      - {name: standby_ratio, figure: rail.standby_ratio, max: 1.0, unit: x}
      - {name: rail_error, figure: rail.error_mv, max: 20, unit: mV, stretch: true}
  step:
    display: Step response of the rail
    description: >-
      1 ms in standby from the regulated rail, with the bank of the rail parameter, then 2 ms of a load step
      from VRAIL to VSS of half the bank's current and at least 20 nA, with 1 us edges, and 2 ms after it
    tool: *step_tool
    spec:
      vstep_mv:
        display: Rail before the step
        unit: mV
        typical:
          value: any
      dip_mv:
        display: Largest dip of the rail after the step up
        unit: mV
        typical:
          value: any
      overshoot_mv:
        display: Overshoot of the rail past its final value after the dip
        unit: mV
        typical:
          value: any
      rise_mv:
        display: Largest rise of the rail after the step down
        unit: mV
        typical:
          value: any
      settle_us:
        display: Time from the step up to the rail within 1 mV of its final value
        unit: us
        typical:
          value: any
      step_na:
        display: Height of the load step
        unit: nA
        typical:
          value: any
      bank_na:
        display: Bank current just before the step
        unit: nA
        typical:
          value: any
