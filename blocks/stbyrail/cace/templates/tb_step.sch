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
C {vsource.sym} -250 0 0 0 {name=vstby value="dc \{vdd\}" savecurrent=false}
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
C {vsource.sym} 900 300 0 0 {name=vshape value="pwl(0 0 \{t_step\} 0 \{t_step+1u\} 1 \{t_back\} 1 \{t_back+1u\} 0)" savecurrent=false}
C {lab_pin.sym} 900 270 0 0 {name=p_vshape sig_type=std_logic lab=shape}
C {gnd.sym} 900 330 0 0 {name=g_vshape lab=0}
C {vccs.sym} 1100 300 0 0 {name=gstep value=0}
C {lab_pin.sym} 1100 270 0 1 {name=p_gstep sig_type=std_logic lab=vrail}
C {gnd.sym} 1100 330 0 0 {name=m_gstep lab=0}
C {lab_pin.sym} 1060 280 0 0 {name=cp_gstep sig_type=std_logic lab=shape}
C {gnd.sym} 1060 320 0 0 {name=cm_gstep lab=0}
T {Bank: one extracted cell per state, its current mirrored by cells/2 - 1 more} 200 440 0 0 0.3 0.3 {}
T {Load step: vshape's edges times the height that the run sets in gstep} 800 440 0 0 0.3 0.3 {}
C {code_shown.sym} -400 600 0 0 {name=commands only_toplevel=false value="* Bank: one extracted cell per state, each with its whole current mirrored
* by cells/2 - 1 more, so the bank's current and capacitance both scale.
.param cells=65536
* The rail starts at its operating point, so that 1 ms of standby settles it
* even at -40 C, where the loop is slowest. The run checks it below.
.param t_step=1m
.param t_hold=2m
.param t_back=\{t_step+t_hold\}
.param t_end=\{t_back+t_hold\}
* The step is half the bank's current, and at least 20 nA. 20 nA moves the
* rail at tt by 2 to 3 mV from -40 C to 27 C, past the 1 mV settling window,
* and a step of 30 nA at tt, 27 C already sets the loop ringing without end.
.param step_fraction=0.5
.param step_floor=20n
* The rail is only a first guess, so that the operating point is the loop's
* own regulated rail. Held at Vret by an .ic, the rail leaves the amplifier a
* few mV off balance in the operating point, and at -40 C the released header
* then lifts the rail to 1.7 V. The cells' low nodes hold their states.
.nodeset v(vrail)=\{vret\} v(xload0.qb)=\{vret\} v(xload1.q)=\{vret\}
.ic v(xload0.q)=0 v(xload1.qb)=0
.option gmin=1e-15 method=trap
.csparam cells=\{cells\}
.csparam t_step=\{t_step\}
.csparam t_hold=\{t_hold\}
.csparam t_back=\{t_back\}
.csparam t_end=\{t_end\}
.csparam step_fraction=\{step_fraction\}
.csparam step_floor=\{step_floor\}

.control
* STEP HEIGHT
* The run stops 10 us before the step to read the bank's current. Its stop
* condition holds at every later point, so it is deleted before the resume.
* Trapezoidal integration with the step capped at 0.1 us, as the rail bench
* at the heaviest bank: gear with a 2 us cap damps the header's bursts of
* under 1 us at 125 C and can settle on an unstable operating point.
let t_sense = t_step - 10u
stop when time > $&t_sense
tran 1u $&t_end 0 0.1u
let last = length(time) - 1
let bank = (i(vsense0)[last] + i(vsense1)[last]) * cells / 2
let i_step = step_fraction * bank
if i_step lt step_floor
  let i_step = step_floor
end
alter @gstep[gain] = i_step
delete all
resume
* SETTLED BEFORE THE STEP
* The rail must move by less than 0.1 mV over the second half of the time
* before the step. At -40 C it moves by under 1 uV.
let rail = v(vrail)
meas tran vstep find v(vrail) at=$&t_step
meas tran vfinal find v(vrail) at=$&t_back
let before = (time ge t_step / 2) * (time le t_step)
let drift = vecmax(rail * before - 10 * (1 - before)) - vecmin(rail * before + 10 * (1 - before))
* DIP AND OVERSHOOT
let held = (time ge t_step) * (time le t_back)
let lowest = vecmin(rail * held + 10 * (1 - held))
let at_lowest = held * (rail le lowest)
let t_dip = vecmin(time * at_lowest + 10 * (1 - at_lowest))
let after_dip = (time ge t_dip) * (time le t_back)
let recovered = vecmax(rail * after_dip - 10 * (1 - after_dip))
let released = time ge t_back
let highest = vecmax(rail * released - 10 * (1 - released))
* SETTLING TIME
* The last point more than 1 mV from the final value, and the crossing into
* the window between it and the next point.
let distance = abs(rail - vfinal)
let outside = held * (distance gt 1m)
let t_out = t_step
if vecmax(outside) gt 0
  let index = vector(length(time))
  let k = vecmax(index * outside)
  let k_next = k + 1
  let t_out = time[k] + (time[k_next] - time[k]) * (distance[k] - 1m) / (distance[k] - distance[k_next])
end
* RESULTS
let vstep_mv = 1000 * vstep
let dip_mv = 1000 * (vstep - lowest)
let overshoot_mv = 1000 * (recovered - vfinal)
if overshoot_mv lt 0
  let overshoot_mv = 0
end
let rise_mv = 1000 * (highest - vfinal)
let settle_us = 1e6 * (t_out - t_step)
let step_na = 1e9 * i_step
let bank_na = 1e9 * bank
set vstep_mv = \\"$&vstep_mv\\"
set dip_mv = \\"$&dip_mv\\"
set overshoot_mv = \\"$&overshoot_mv\\"
set rise_mv = \\"$&rise_mv\\"
set settle_us = \\"$&settle_us\\"
set step_na = \\"$&step_na\\"
set bank_na = \\"$&bank_na\\"
* A figure that the run cannot give is printed as a word, which fails the run.
if vecmax(outside) eq 0
  echo \\"step bench: the rail stayed within 1 mV of its final value, so no settling time\\"
  set settle_us = unmeasured
end
* An unstable loop can sit on its operating point for some milliseconds,
* and the step then sets it ringing without end.
if settle_us gt 1e6 * t_hold / 2
  echo \\"step bench: the rail had not settled in the first half of the hold\\"
  set overshoot_mv = unsettled
  set rise_mv = unsettled
  set settle_us = unsettled
end
if drift gt 1e-4
  echo \\"step bench: the rail moved by more than 0.1 mV before the step\\"
  set vstep_mv = unsettled
  set dip_mv = unsettled
  set overshoot_mv = unsettled
  set rise_mv = unsettled
  set settle_us = unsettled
  set step_na = unsettled
  set bank_na = unsettled
end
echo \\"vstep_mv = $vstep_mv\\"
echo \\"dip_mv = $dip_mv\\"
echo \\"overshoot_mv = $overshoot_mv\\"
echo \\"rise_mv = $rise_mv\\"
echo \\"settle_us = $settle_us\\"
echo \\"step_na = $step_na\\"
echo \\"bank_na = $bank_na\\"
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
echo \\"$vstep_mv $dip_mv $overshoot_mv $rise_mv $settle_us $step_na $bank_na\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
