v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 560 -240 600 -240 {lab=bl}
N 760 -240 800 -240 {lab=blb}
N 560 -200 600 -200 {lab=wl}
N 680 -320 680 -280 {lab=vcell}
N 0 -250 0 -230 {lab=vcell}
N 120 -250 120 -230 {lab=wl}
N 240 -250 240 -230 {lab=bl}
N 360 -250 360 -230 {lab=blb}
C {cell6t.sym} 680 -200 0 0 {name=xdut}
C {lab_pin.sym} 560 -240 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} 800 -240 0 1 {name=p2 sig_type=std_logic lab=blb}
C {lab_pin.sym} 560 -200 0 0 {name=p3 sig_type=std_logic lab=wl}
C {lab_pin.sym} 680 -320 0 1 {name=p4 sig_type=std_logic lab=vcell}
C {gnd.sym} 680 -120 0 0 {name=l5 lab=0}
C {vsource.sym} 0 -200 0 0 {name=vsup value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -250 0 1 {name=p6 sig_type=std_logic lab=vcell}
C {gnd.sym} 0 -170 0 0 {name=l7 lab=0}
C {vsource.sym} 120 -200 0 0 {name=vwl value="dc 0" savecurrent=false}
C {lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=wl}
C {gnd.sym} 120 -170 0 0 {name=l9 lab=0}
C {vsource.sym} 240 -200 0 0 {name=vbl value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 240 -250 0 1 {name=p10 sig_type=std_logic lab=bl}
C {gnd.sym} 240 -170 0 0 {name=l11 lab=0}
C {vsource.sym} 360 -200 0 0 {name=vblb value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 360 -250 0 1 {name=p12 sig_type=std_logic lab=blb}
C {gnd.sym} 360 -170 0 0 {name=l13 lab=0}
C {code_shown.sym} 0 0 0 0 {name=commands only_toplevel=false value=".param stored_q=0
.param stored_qb=\{vdd\}
.nodeset v(xdut.q)=\{stored_q\} v(xdut.qb)=\{stored_qb\}
.option gmin=1e-15
* Vret comes from blocks/stbyrail/vret.spice, which the vret block below or the
* cace block includes.
.csparam vret=\{vret\}

.control
* The nodeset chooses the state. The reset that changes it keeps the
* sample's mismatch under signoff.
let vhigh = @vsup[dc]
set vhigh = \\"$&vhigh\\"
set lost = 0
* STANDBY CURRENT PER STATE
foreach state 0 1
  if $state = 1
    alterparam stored_q = $vhigh
    alterparam stored_qb = 0
    reset
  end
  * Lines 1 puts the bit lines at the supply (the standby bias), and 0 at 0 V.
  foreach lines 1 0
    let level = $lines * $vhigh
    set level = \\"$&level\\"
    alter @vbl[dc] = $level
    alter @vblb[dc] = $level
    op
    let kept = ((v(xdut.q) - v(xdut.qb)) * (2 * $state - 1)) gt 0
    let current = -(i(vsup) + i(vbl) + i(vblb)) * 1e12
    set kept = \\"$&kept\\"
    if $kept = 1
      set leak_\{$lines\}_\{$state\} = \\"$&current\\"
    else
      set leak_\{$lines\}_\{$state\} = lost
      set lost = 1
    end
    destroy all
  end
end
* RESULTS
* Each figure is kept in a variable of its name for the CACE data file.
set leak_q0_pa = $leak_1_0
set leak_q1_pa = $leak_1_1
set leak_bitlines_low_q0_pa = $leak_0_0
set leak_bitlines_low_q1_pa = $leak_0_1
set leak_pa = lost
echo \\"leak_q0_pa = $leak_q0_pa\\"
echo \\"leak_q1_pa = $leak_q1_pa\\"
if $lost = 1
  echo \\"leak bench: a stored state was lost, so no leakage figure\\"
else
  set leak_pa = $leak_1_0
  if $leak_1_1 gt $leak_1_0
    set leak_pa = $leak_1_1
  end
  echo \\"leak_pa = $leak_pa\\"
end
echo \\"leak_bitlines_low_q0_pa = $leak_bitlines_low_q0_pa\\"
echo \\"leak_bitlines_low_q1_pa = $leak_bitlines_low_q1_pa\\"
* STANDBY CURRENT AT VRET
* The supply and both bit lines go to Vret, and the nodeset at Vret's rails
* chooses each state, since one at the levels of a lower supply settled on the
* metastable point. A lost state leaves one solution whose sign means nothing,
* so a held state must split by more than half of Vret.
let vlow = vret
set vlow = \\"$&vlow\\"
set lost_vret = 0
foreach state 0 1
  let high = $state * $vlow
  let low = $vlow - high
  set high = \\"$&high\\"
  set low = \\"$&low\\"
  alterparam stored_q = $high
  alterparam stored_qb = $low
  reset
  alter @vsup[dc] = $vlow
  alter @vbl[dc] = $vlow
  alter @vblb[dc] = $vlow
  op
  let held = ((v(xdut.q) - v(xdut.qb)) * (2 * $state - 1)) gt (0.5 * $vlow)
  let current = -(i(vsup) + i(vbl) + i(vblb)) * 1e12
  set held = \\"$&held\\"
  if $held = 1
    set leak_vret_\{$state\} = \\"$&current\\"
  else
    set leak_vret_\{$state\} = lost
    set lost_vret = 1
  end
  destroy all
end
set leak_vret_v = $vlow
set leak_vret_q0_pa = $leak_vret_0
set leak_vret_q1_pa = $leak_vret_1
set leak_vret_pa = lost
set ratio_vret = lost
echo \\"leak_vret_v = $leak_vret_v\\"
echo \\"leak_vret_q0_pa = $leak_vret_q0_pa\\"
echo \\"leak_vret_q1_pa = $leak_vret_q1_pa\\"
if $lost_vret = 1
  echo \\"leak bench: a stored state was lost at Vret, so no ratio\\"
else
  set leak_vret_pa = $leak_vret_0
  if $leak_vret_1 gt $leak_vret_0
    set leak_vret_pa = $leak_vret_1
  end
  echo \\"leak_vret_pa = $leak_vret_pa\\"
  * A current of 0 or less at Vret is a broken run, not a large ratio.
  if $lost = 0
    if $leak_vret_pa gt 0
      let ratio = $leak_pa / $leak_vret_pa
      set ratio_vret = \\"$&ratio\\"
      echo \\"ratio_vret = $ratio_vret\\"
    else
      echo \\"leak bench: no current at Vret, so no ratio\\"
    end
  end
end
.endc"}
C {code_shown.sym} 0 1500 0 0 {name=vret only_toplevel=false spice_ignore="tcleval([expr ![info exists ::signoff_deck]])" value="* VRET UNDER SIGNOFF
* Only the decks of make decks hold this block. signoff runs each deck in a
* folder of its own and gives the project's root as $ROOT, so the deck names
* the file from there.
.include $ROOT/blocks/stbyrail/vret.spice"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
* The datasheet's root is blocks/cell6t, and Vret's file is in the folder beside it.
.include CACE\{root\}/../stbyrail/vret.spice
.control
echo \\"$leak_q0_pa $leak_q1_pa $leak_pa $leak_bitlines_low_q0_pa $leak_bitlines_low_q1_pa $leak_vret_v $leak_vret_q0_pa $leak_vret_q1_pa $leak_vret_pa $ratio_vret\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
