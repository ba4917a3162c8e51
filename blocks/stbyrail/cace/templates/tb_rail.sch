v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {stbyrail.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 0 {name=p_vdd sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=g_vss lab=0}
C {lab_pin.sym} 80 0 0 1 {name=p_vrail sig_type=std_logic lab=vrail}
C {lab_pin.sym} -80 0 0 0 {name=p_stby sig_type=std_logic lab=stby}
C {vsource.sym} -400 0 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p_vvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=g_vvdd lab=0}
C {vsource.sym} -250 0 0 0 {name=vstby value="pwl(0 0 \{t_on\} 0 \{t_on+1u\} \{vdd\} \{t_off\} \{vdd\} \{t_off+1u\} 0)" savecurrent=false}
C {lab_pin.sym} -250 -30 0 0 {name=p_vstby sig_type=std_logic lab=stby}
C {gnd.sym} -250 30 0 0 {name=g_vstby lab=0}
C {vsource.sym} 300 0 0 0 {name=vsense0 value="dc 0" savecurrent=false}
C {lab_pin.sym} 300 -30 0 0 {name=p_vsense0 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 300 30 0 0 {name=m_vsense0 sig_type=std_logic lab=bank0}
C {vsource.sym} 600 0 0 0 {name=vsense1 value="dc 0" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=p_vsense1 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 600 30 0 0 {name=m_vsense1 sig_type=std_logic lab=bank1}
C {cell6t_extracted.sym} 300 300 0 0 {name=xload0}
C {lab_pin.sym} 220 260 0 0 {name=bl_xload0 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 380 260 0 1 {name=blb_xload0 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 220 300 0 0 {name=wl_xload0 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 220 0 0 {name=vdd_xload0 sig_type=std_logic lab=bank0}
C {gnd.sym} 300 380 0 0 {name=vss_xload0 lab=0}
C {cell6t_extracted.sym} 600 300 0 0 {name=xload1}
C {lab_pin.sym} 520 260 0 0 {name=bl_xload1 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 680 260 0 1 {name=blb_xload1 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 520 300 0 0 {name=wl_xload1 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 220 0 0 {name=vdd_xload1 sig_type=std_logic lab=bank1}
C {gnd.sym} 600 380 0 0 {name=vss_xload1 lab=0}
C {cccs.sym} 900 0 0 0 {name=fbank0 vnam=vsense0 value="\{cells/2-1\}"}
C {lab_pin.sym} 900 -30 0 0 {name=p_fbank0 sig_type=std_logic lab=vrail}
C {gnd.sym} 900 30 0 0 {name=g_fbank0 lab=0}
C {cccs.sym} 1100 0 0 0 {name=fbank1 vnam=vsense1 value="\{cells/2-1\}"}
C {lab_pin.sym} 1100 -30 0 0 {name=p_fbank1 sig_type=std_logic lab=vrail}
C {gnd.sym} 1100 30 0 0 {name=g_fbank1 lab=0}
T {Bank: one extracted cell per state, its current mirrored by cells/2 - 1 more} 200 440 0 0 0.3 0.3 {}
C {code_shown.sym} -400 600 0 0 {name=commands only_toplevel=false value="* Bank: one extracted cell per state, each with its whole current mirrored
* by cells/2 - 1 more, so the bank's current and capacitance both scale.
.param cells=65536
.param t_on=100u
* The standby is at most 100 ms, which the entry into the band takes up to
* 47 ms of at -40 C, and the step at most 2 us. Both shrink as the bank's
* active current passes 1 uA and 0.5 uA (below), and the control section
* sets the standby and the run's end.
.param t_standby=100m
.param t_off=\{t_on+t_standby\}
.param step_scale=1
.ic v(xload0.q)=0 v(xload0.qb)=\{vdd\} v(xload1.q)=\{vdd\} v(xload1.qb)=0 v(vrail)=\{vdd\}
.option gmin=1e-15 method=trap
.csparam cells=\{cells\}
.csparam t_on=\{t_on\}
.csparam step_scale=\{step_scale\}
.csparam vret=\{vret\}
.csparam vret_floor=\{vret_floor\}
.csparam vhigh=\{vdd\}

.control
* TIME STEP AND STANDBY
* Trapezoidal integration adds no damping of its own, so it cannot settle on
* an unstable operating point, as gear with a 2 us step can at 125 C. At
* 125 C the header turns fully on in bursts shorter than 1 us, so the cap on
* the step follows the bank's speed: 2 us up to an active bank current of
* 0.5 uA, inversely above it, and at least 0.1 us. The entry into the band is
* as much faster, so the standby shortens inversely from 1 uA, to at least
* 10 ms. A short run in active mode reads the bank's current first.
tran 1u 90u 0 1u
let last = length(time) - 1
let i_act = (i(vsense0)[last] + i(vsense1)[last]) * cells / 2
let t_max = 2u
if i_act gt 0.5u
  let t_max = 2u * 0.5u / i_act
end
if t_max lt 0.1u
  let t_max = 0.1u
end
let t_max = t_max * step_scale
let standby = 100m
if i_act gt 1u
  let standby = 100m * 1u / i_act
end
if standby lt 10m
  let standby = 10m
end
let t_end = t_on + standby + 300u
let step_us = 1e6 * t_max
let standby_ms = 1000 * standby
* Vectors made here stay with this first run, so the second takes the
* figures as words.
set standby = \\"$&standby\\"
set step_us = \\"$&step_us\\"
set standby_ms = \\"$&standby_ms\\"
alterparam t_standby = $standby
reset
tran 10u $&t_end 0 $&t_max
let t_off = t_on + $standby
let upper = 2 * vret - vret_floor
let rail = v(vrail)
let during = (time ge t_on) * (time le t_off)
* ENTRY INTO THE BAND
let inside = during * (rail le upper)
let candidates = time * inside + 1e9 * (1 - inside)
let t_entry = vecmin(candidates)
let entered = t_entry lt 1e8
* BAND: the floor side over the whole run, the upper side once settled
let floor_side = vecmin(rail) - vret_floor
if entered
  * The rail enters at the upper edge, so both the upper side and the error
  * are taken over the second half of the time from entry to the end of standby.
  let t_half = t_entry + (t_off - t_entry) / 2
  let late = (time ge t_half) * (time le t_off)
  let upper_side = upper - vecmax(rail * late)
  let error_mv = 1000 * vecmax(abs(rail - vret) * late)
else
  meas tran rail_end find v(vrail) at=$&t_off
  let upper_side = upper - rail_end
  let error_mv = 1000 * abs(rail_end - vret)
end
let band_mv = 1000 * floor_side
if upper_side lt floor_side
  let band_mv = 1000 * upper_side
end
* CURRENTS: the bank at VDD before standby, rail and bank at the end of standby
let t_active = t_on - 1u
let t_late = t_off - 1u
meas tran iv_active find i(vvdd) at=$&t_active
meas tran i0_active find i(vsense0) at=$&t_active
meas tran i1_active find i(vsense1) at=$&t_active
meas tran iv_standby find i(vvdd) at=$&t_late
meas tran i0_standby find i(vsense0) at=$&t_late
meas tran i1_standby find i(vsense1) at=$&t_late
meas tran vrail_standby find v(vrail) at=$&t_late
let bank_active = (i0_active + i1_active) * cells / 2
let bank_standby = (i0_standby + i1_standby) * cells / 2
let drawn_standby = -iv_standby
let standby_ratio = drawn_standby / bank_active
let draw_na = 1e9 * (drawn_standby - bank_standby)
* RETURN TO VDD
* The header's drop at 125 C keeps the rail some 90 mV under VDD in active mode.
let back = (time ge t_off) * (rail ge 0.9 * vhigh)
let returns = time * back + 1e9 * (1 - back)
let t_back = vecmin(returns)
let return_us = 1e6 * (t_back - t_off)
* RESULTS
echo \\"band_mv = $&band_mv\\"
echo \\"error_mv = $&error_mv\\"
echo \\"standby_ratio = $&standby_ratio\\"
echo \\"draw_na = $&draw_na\\"
let entry_ms = 1000 * (t_entry - t_on)
echo \\"entry_ms = $&entry_ms\\"
echo \\"return_us = $&return_us\\"
let vrail_mv = 1000 * vrail_standby
echo \\"vrail_mv = $&vrail_mv\\"
echo \\"step_us = $step_us\\"
echo \\"standby_ms = $standby_ms\\"
let bank_standby_na = 1e9 * bank_standby
let bank_active_na = 1e9 * bank_active
echo \\"bank_standby_na = $&bank_standby_na\\"
echo \\"bank_active_na = $&bank_active_na\\"
.endc"}
C {code_shown.sym} 1400 -400 0 0 {name=includes only_toplevel=false value="* EXTRACTED CELL AND VRET
* signoff gives the project's root as $ROOT in a deck. Under CACE and the own
* engine ligret sets ROOT in ngspice's environment, and ngspice reads it in
* an include path. The bank's cell is our extraction, from make extract.
.include $ROOT/build/cell6t/cell6t.ext.spice
.include $ROOT/blocks/stbyrail/vret.spice"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and the rail itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.control
echo \\"$&band_mv $&error_mv $&standby_ratio $&draw_na $&entry_ms $&return_us $&vrail_mv $&bank_standby_na $&bank_active_na $step_us $standby_ms\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
