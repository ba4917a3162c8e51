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
                  bank_active_na]
      spiceinit_path: cace/spiceinit

# One parameter a bench. The rows of the specification on that bench's
# figures are the bench's spec entries and its `rows` list.
parameters:
  rail:
    display: Standby rail
    description: >-
      100 us at VDD, 200 ms in standby and 300 us back at VDD, with a bank of 65,536 extracted cells,
      half in each state, on VRAIL; Vret and the floor come from blocks/stbyrail/vret.spice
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
        display: Time from STBY low to the rail within 50 mV of VDD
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
    rows:
      - {name: rail_band, figure: rail.band_mv, min: 0, unit: mV}
      - {name: standby_ratio, figure: rail.standby_ratio, max: 1.0, unit: x}
      - {name: rail_error, figure: rail.error_mv, max: 20, unit: mV, stretch: true}
