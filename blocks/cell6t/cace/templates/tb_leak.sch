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
.nodeset v(xdut.q)=\{stored_q\} v(xdut.qb)=\{vdd - stored_q\}
.option gmin=1e-15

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
.endc"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.control
echo \\"$leak_q0_pa $leak_q1_pa $leak_pa $leak_bitlines_low_q0_pa $leak_bitlines_low_q1_pa\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
