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
C {vsource.sym} 120 -200 0 0 {name=vwl value="dc \{vdd\} pwl(0 0 1n 0 1.1n \{vdd\} 51n \{vdd\} 51.1n 0)" savecurrent=false}
C {lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=wl}
C {gnd.sym} 120 -170 0 0 {name=l9 lab=0}
C {vsource.sym} 240 -200 0 0 {name=vbl value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 240 -250 0 1 {name=p10 sig_type=std_logic lab=bl}
C {gnd.sym} 240 -170 0 0 {name=l11 lab=0}
C {vsource.sym} 360 -200 0 0 {name=vblb value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 360 -250 0 1 {name=p12 sig_type=std_logic lab=blb}
C {gnd.sym} 360 -170 0 0 {name=l13 lab=0}
C {code_shown.sym} 0 0 0 0 {name=commands only_toplevel=false value=".nodeset v(xdut.q)=\{vdd\} v(xdut.qb)=0

.control
let vhigh = @vsup[dc]
set vhigh = \\"$&vhigh\\"

* BIT-LINE TRIP
* Q holds 1 while BL falls.
dc vbl $vhigh 0 -0.001
let split = v(xdut.q) - v(xdut.qb)
let count = length(split)
let index = 1
let trip = -1
while index lt count
  if split[index] le 0
    let ratio = split[index - 1] / (split[index - 1] - split[index])
    let trip = v(bl)[index - 1] + ratio * (v(bl)[index] - v(bl)[index - 1])
    let index = count
  end
  let index = index + 1
end
set trip = \\"$&trip\\"
destroy all

* TRANSIENT WRITES
* Writes 20 mV either side of the trip must flip and hold the cell.
let below = $trip - 0.02
let above = $trip + 0.02
set below = \\"$&below\\"
set above = \\"$&above\\"
alter @vbl[dc] = $below
tran 0.05n 80n
meas tran q_below find v(xdut.q) at=75n
meas tran qb_below find v(xdut.qb) at=75n
let flipped_below = qb_below gt q_below
set flipped_below = \\"$&flipped_below\\"
destroy all
alter @vbl[dc] = $above
tran 0.05n 80n
meas tran q_above find v(xdut.q) at=75n
meas tran qb_above find v(xdut.qb) at=75n
let held_above = q_above gt qb_above
set held_above = \\"$&held_above\\"
destroy all

* RESULTS
* Each figure is kept in a variable of its name for the CACE data file.
set wm_flips_20mv_below = $flipped_below
set wm_holds_20mv_above = $held_above
set write_margin_v = none
echo \\"wm_flips_20mv_below = $wm_flips_20mv_below\\"
echo \\"wm_holds_20mv_above = $wm_holds_20mv_above\\"
let valid = ($trip gt 0) and ($flipped_below eq 1) and ($held_above eq 1)
set valid = \\"$&valid\\"
if $valid = 1
  set write_margin_v = $trip
  echo \\"write_margin_v = $write_margin_v\\"
else
  echo \\"wm bench: no trip point, or the transient writes disagree with it (trip $trip V)\\"
end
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
echo \\"$write_margin_v $wm_flips_20mv_below $wm_holds_20mv_above\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
