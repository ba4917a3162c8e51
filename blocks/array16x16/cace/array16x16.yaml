# CACE datasheet of array16x16, in the format of CACE 2.13.0 (cace_format 5.2).
# Every limit equals the specification's row of the same name, and
# tests/test_datasheet.py compares the two. CACE itself judges a spec entry by
# its calculation over the runs; `ligret bench` judges each row over its runs.
name: array16x16
description: 16 by 16 array of the cell6t bitcell, mirrored in x and y
PDK: sky130A
cace_format: 5.2

authorship:
  designer: LIGRET
  company: LIGRET
  creation_date: 2026-12-24
  license: null

paths:
  root: ..
  schematic: xschem
  netlist: netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: runs
  layout: ../../build/array16x16

pins:
  WL[0:15]:
    description: word lines, one a row
    type: signal
    direction: input
  BL[0:15]:
    description: bit lines, one a column
    type: signal
    direction: inout
  BLB[0:15]:
    description: complement bit lines, one a column
    type: signal
    direction: inout
  VDD:
    description: array supply, and the rail in standby
    type: power
    direction: inout
    Vmin: 0.05
    Vmax: 1.95
  VSS:
    description: ground
    type: ground
    direction: inout

# The corner names the section of the kit's combined model library. A
# mismatch run takes the section with the _mm suffix and one seed a sample.
default_conditions:
  corner:
    display: Corner
    description: process corner, a section of sky130.lib.spice
    enumerate: [tt, ss, ff, sf, fs]
  vdd:
    display: Supply
    description: array supply and precharge level outside standby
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
  standby_supply:
    display: Standby supply
    description: supply in standby; 0 takes Vret from blocks/stbyrail/vret.spice
    unit: mV
    typical: 0

tools:
  pattern: &pattern_tool
    ngspice:
      template: tb_pattern.sch
      format: ascii
      suffix: .data
      variables: []
      script: pattern.py
      script_variables: [bit_errors, bits_checked, read_errors, dc_errors, cells_lost, cells_lost_read,
                         read_split_min_mv, hold_split_min_mv]
      spiceinit_path: cace/spiceinit

# One parameter a bench. The rows of the specification on that bench's
# figures are the bench's spec entries and its `rows` list.
parameters:
  pattern:
    display: Pattern and retention test
    description: >-
      16 words written and read back, 1 ms at Vret from blocks/stbyrail/vret.spice with 1 us ramps,
      read back again, then the same with every word complemented; a DC point at Vret after each
      standby counts each cell whose storage nodes split by less than half of Vret
    tool: *pattern_tool
    spec:
      bit_errors:
        display: Bit errors
        maximum:
          value: 0
      bits_checked:
        display: Bits compared
        minimum:
          value: 1024
      read_errors:
        display: Bit errors of the reads through the bit lines
        typical:
          value: any
      dc_errors:
        display: Cells lost at the DC points at Vret, one count a pass
        typical:
          value: any
      cells_lost:
        display: Cells with any error
        typical:
          value: any
      cells_lost_read:
        display: Cells with a wrong read
        typical:
          value: any
      read_split_min_mv:
        display: Least read split in the stored sense
        unit: mV
        typical:
          value: any
      hold_split_min_mv:
        display: Least storage-node split at Vret in the stored sense
        unit: mV
        typical:
          value: any
    rows:
      - {name: pattern, figure: pattern.bit_errors, max: 0, unit: bits}
      - {name: pattern_coverage, figure: pattern.bits_checked, min: 1024, unit: bits}
      - {name: pattern_mismatch, figure: pattern.bit_errors, max: 0, unit: bits, samples: 3, corners: [ss, sf, fs]}
