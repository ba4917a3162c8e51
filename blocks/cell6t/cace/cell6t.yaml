# CACE datasheet of cell6t, in the format of CACE 2.13.0 (cace_format 5.2).
# Every limit equals the specification's row of the same name, and
# tests/test_datasheet.py compares the two. CACE itself judges a spec entry by
# its calculation over the runs. `ligret bench` applies each row's statistic
# (the mean plus 3 sigma of the samples for the DRV rows).
name: cell6t
description: 6T SRAM bitcell for low-voltage standby, in nfet_01v8 and pfet_01v8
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
  layout: ../../build/cell6t

pins:
  BL:
    description: bit line
    type: signal
    direction: inout
  BLB:
    description: complement bit line
    type: signal
    direction: inout
  WL:
    description: word line
    type: signal
    direction: input
  VDD:
    description: cell supply, and the rail in standby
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
    description: cell supply at the start of each bench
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
  standby:
    display: Standby interval
    description: time at the standby supply in the drv bench
    unit: s
    typical: 0.001
  hold_from:
    display: First hold supply
    description: lowest supply of the hold butterflies
    unit: mV
    typical: 50
  hold_to:
    display: Last hold supply
    description: highest supply of the hold butterflies
    unit: mV
    typical: 800

tools:
  snm: &snm_tool
    ngspice:
      template: tb_snm.sch
      format: ascii
      suffix: .data
      variables: []
      script: snm.py
      script_variables: [read_snm_v, hold_snm_v, read_snm_lobe_a_v, read_snm_lobe_b_v, hold_snm_lobe_a_v, hold_snm_lobe_b_v]
      spiceinit_path: cace/spiceinit
  ncurve: &ncurve_tool
    ngspice:
      template: tb_ncurve.sch
      format: ascii
      suffix: .data
      variables: []
      script: ncurve.py
      script_variables: [svnm_v, sinm_ua, wtv_v, wti_ua]
      spiceinit_path: cace/spiceinit
  hold: &hold_tool
    ngspice:
      template: tb_hold.sch
      format: ascii
      suffix: .data
      variables: []
      script: hold.py
      script_variables: [hold_points, hold_both_lobes_v, hold_snm_top_v]
      spiceinit_path: cace/spiceinit
  leaksweep: &leaksweep_tool
    ngspice:
      template: tb_leaksweep.sch
      format: ascii
      suffix: .data
      variables: []
      script: leaksweep.py
      script_variables: [leaksweep_points, leaksweep_top_pa, leaksweep_held_v]
      spiceinit_path: cace/spiceinit
  wm: &wm_tool
    ngspice:
      template: tb_wm.sch
      format: ascii
      suffix: .data
      variables: [write_margin_v, wm_flips_20mv_below, wm_holds_20mv_above]
      spiceinit_path: cace/spiceinit
  leak: &leak_tool
    ngspice:
      template: tb_leak.sch
      format: ascii
      suffix: .data
      variables: [leak_q0_pa, leak_q1_pa, leak_pa, leak_bitlines_low_q0_pa, leak_bitlines_low_q1_pa,
                  leak_vret_v, leak_vret_q0_pa, leak_vret_q1_pa, leak_vret_pa, ratio_vret]
      spiceinit_path: cace/spiceinit
  drv: &drv_tool
    ngspice:
      template: tb_drv.sch
      format: ascii
      suffix: .data
      variables: [drv_static_q0_v, drv_static_q1_v, drv_static_v, drv_tran_q0_v, drv_tran_q1_v, drv_tran_v, drv_q0_v, drv_q1_v, drv_v, drv_transients]
      spiceinit_path: cace/spiceinit

# One parameter a bench. The rows of the specification on that bench's
# figures are the bench's spec entries and its `rows` list.
parameters:
  snm:
    display: Static noise margin
    description: read and hold SNM from butterfly curves at the supply, loop broken at both storage nodes
    tool: *snm_tool
    spec:
      read_snm_v:
        display: Read SNM
        unit: V
        minimum:
          value: 0.25
    rows:
      - {name: read_snm, figure: snm.read_snm_v, min: 0.120, unit: V}
      - {name: read_snm_guard, figure: snm.read_snm_v, min: 0.25, unit: V}

  # The specification has no row on the N-curve, so its figures are printed
  # and judge nothing.
  ncurve:
    display: N-curve
    description: current injected into Q against Q from 0 V to the supply, word line and bit lines at the supply
    tool: *ncurve_tool
    spec:
      svnm_v:
        display: SVNM
        unit: V
        typical:
          value: any
      sinm_ua:
        display: SINM
        unit: uA
        typical:
          value: any
      wtv_v:
        display: WTV
        unit: V
        typical:
          value: any
      wti_ua:
        display: WTI
        unit: uA
        typical:
          value: any

  # The floor's p(v) comes from the lobes of every supply in the run folders
  # (ligret.curves.read_hold). These figures check the runs and judge nothing.
  hold:
    display: Hold SNM against supply
    description: hold butterflies from hold_from to hold_to in 10 mV steps, word line at 0 V, bit lines at the supply
    tool: *hold_tool
    spec:
      hold_points:
        display: Supplies
        typical:
          value: any
      hold_both_lobes_v:
        display: Lowest supply with both lobes
        unit: V
        typical:
          value: any
      hold_snm_top_v:
        display: Hold SNM at 800 mV
        unit: V
        typical:
          value: any

  # P(v) of the ECC study takes the mean of both states' currents at each supply
  # in the run folders (ligret.leakage.read_sweep). These figures check the runs
  # and judge nothing.
  leaksweep:
    display: Standby leakage against supply
    description: current into VDD, BL and BLB per stored state from 1.8 V down to 50 mV in 1 mV steps, word line at 0 V, bit lines at the supply
    tool: *leaksweep_tool
    spec:
      leaksweep_points:
        display: Supplies
        typical:
          value: any
      leaksweep_top_pa:
        display: Mean leakage at 1.8 V
        unit: pA
        typical:
          value: any
      leaksweep_held_v:
        display: Lowest supply with both states held
        unit: V
        typical:
          value: any

  wm:
    display: Write margin
    description: bit-line voltage at which Q and QB cross, word line on
    tool: *wm_tool
    spec:
      write_margin_v:
        display: Write margin
        unit: V
        minimum:
          value: 0.35
    rows:
      - {name: write_margin, figure: wm.write_margin_v, min: 0.35, unit: V}

  leak:
    display: Standby leakage
    description: current into VDD, BL and BLB in standby, worse stored state, at the supply and at Vret from blocks/stbyrail/vret.spice
    tool: *leak_tool
    spec:
      leak_pa:
        display: Leakage
        unit: pA
        maximum:
          value: 100
      leak_vret_pa:
        display: Leakage at Vret
        unit: pA
        typical:
          value: any
      ratio_vret:
        display: Leakage at the supply over that at Vret
        unit: x
        typical:
          value: any
    rows:
      - {name: leakage, figure: leak.leak_pa, max: 100, unit: pA, corners: [tt]}
      - {name: leak_ratio, figure: leak.ratio_vret, min: 5, unit: x, corners: [tt], stretch: true}

  drv:
    display: Data-retention voltage
    description: lowest standby supply at which both stored states survive, static and transient
    tool: *drv_tool
    spec:
      drv_v:
        display: DRV
        unit: V
        maximum:
          value: 0.50
    rows:
      - {name: drv, figure: drv.drv_v, max: 0.50, unit: V, samples: 40, statistic: 3sigma}
      - {name: drv_stretch, figure: drv.drv_v, max: 0.35, unit: V, samples: 40, statistic: 3sigma, stretch: true}

  area:
    display: Cell area
    description: the cell boundary, which is also its pitch in the array
    tool: magic_area
    spec:
      area:
        display: Area
        maximum:
          value: 12
    rows:
      - {name: area, figure: cell6t.area_um2, max: 12, unit: um2}
