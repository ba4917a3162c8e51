v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 640 -440 680 -440 {lab=wl}
N 760 -560 760 -520 {lab=vcell}
N -360 -490 -360 -470 {lab=vcell}
N -360 -350 -360 -330 {lab=wl}
N 380 -180 400 -180 {lab=vcell}
N 380 -140 400 -140 {lab=0}
N 440 -220 440 -190 {lab=bldrive}
N 440 -250 440 -220 {lab=bldrive}
N 1120 -180 1140 -180 {lab=vcell}
N 1120 -140 1140 -140 {lab=0}
N 1080 -220 1080 -190 {lab=blbdrive}
N 1080 -250 1080 -220 {lab=blbdrive}
N 440 -340 440 -310 {lab=bld}
N 440 -370 440 -340 {lab=bld}
N 1080 -340 1080 -310 {lab=blbd}
N 1080 -370 1080 -340 {lab=blbd}
N 380 -400 400 -400 {lab=release}
N 380 -420 400 -420 {lab=0}
N 440 -480 440 -430 {lab=bl}
N 440 -480 560 -480 {lab=bl}
N 560 -480 680 -480 {lab=bl}
N 560 -480 560 -430 {lab=bl}
N 1120 -400 1140 -400 {lab=release}
N 1120 -420 1140 -420 {lab=0}
N 1080 -480 1080 -430 {lab=blb}
N 960 -480 1080 -480 {lab=blb}
N 840 -480 960 -480 {lab=blb}
N 960 -480 960 -430 {lab=blb}
N -360 -210 -360 -190 {lab=release}
C {cell6t.sym} 760 -440 0 0 {name=xdut}
C {lab_pin.sym} 640 -440 0 0 {name=p1 sig_type=std_logic lab=wl}
C {lab_pin.sym} 760 -560 0 1 {name=p2 sig_type=std_logic lab=vcell}
C {gnd.sym} 760 -360 0 0 {name=l3 lab=0}
C {vsource.sym} -360 -440 0 0 {name=vsup value="dc \{vdd\} pwl(0 \{vdd\} 1 \{vdd\})" savecurrent=false}
C {lab_pin.sym} -360 -490 0 1 {name=p4 sig_type=std_logic lab=vcell}
C {gnd.sym} -360 -410 0 0 {name=l5 lab=0}
C {vsource.sym} -360 -300 0 0 {name=vwl value="dc 0 pwl(0 0 5n 0 5.2n \{vdd\} 25n \{vdd\} 25.2n 0 \{standby + 2.151u\} 0 \{standby + 2.1512u\} \{vdd\} \{standby + 2.161u\} \{vdd\} \{standby + 2.1612u\} 0)" savecurrent=false}
C {lab_pin.sym} -360 -350 0 1 {name=p6 sig_type=std_logic lab=wl}
C {gnd.sym} -360 -270 0 0 {name=l7 lab=0}
C {vcvs.sym} 440 -160 0 0 {name=ebl value=1}
C {gnd.sym} 440 -130 0 0 {name=l10 lab=0}
C {lab_pin.sym} 380 -180 0 0 {name=p11 sig_type=std_logic lab=vcell}
C {gnd.sym} 380 -140 0 0 {name=l12 lab=0}
C {lab_pin.sym} 440 -220 0 1 {name=p13 sig_type=std_logic lab=bldrive}
C {vcvs.sym} 1080 -160 0 1 {name=eblb value=1}
C {gnd.sym} 1080 -130 0 0 {name=l19 lab=0}
C {lab_pin.sym} 1140 -180 0 1 {name=p20 sig_type=std_logic lab=vcell}
C {gnd.sym} 1140 -140 0 0 {name=l21 lab=0}
C {lab_pin.sym} 1080 -220 0 0 {name=p22 sig_type=std_logic lab=blbdrive}
C {vsource.sym} 440 -280 0 0 {name=vblw value="dc 0 pwl(0 0 1 0)" savecurrent=false}
C {lab_pin.sym} 440 -340 0 1 {name=p14 sig_type=std_logic lab=bld}
C {vsource.sym} 1080 -280 0 0 {name=vblbw value="dc 0 pwl(0 0 1 0)" savecurrent=false}
C {lab_pin.sym} 1080 -340 0 0 {name=p23 sig_type=std_logic lab=blbd}
C {switch_ngspice.sym} 440 -400 2 1 {name=sbl model=precharge device_model=""}
C {lab_pin.sym} 380 -400 0 0 {name=p15 sig_type=std_logic lab=release}
C {lab_pin.sym} 380 -420 0 0 {name=p16 sig_type=std_logic lab=0}
C {lab_pin.sym} 440 -480 0 0 {name=p17 sig_type=std_logic lab=bl}
C {switch_ngspice.sym} 1080 -400 2 0 {name=sblb model=precharge device_model=""}
C {lab_pin.sym} 1140 -400 0 1 {name=p24 sig_type=std_logic lab=release}
C {lab_pin.sym} 1140 -420 0 1 {name=p25 sig_type=std_logic lab=0}
C {lab_pin.sym} 1080 -480 0 1 {name=p26 sig_type=std_logic lab=blb}
C {vsource.sym} -360 -160 0 0 {name=vrel value="dc 1 pwl(0 1 \{standby + 2.15u\} 1 \{standby + 2.1502u\} 0)" savecurrent=false}
C {lab_pin.sym} -360 -210 0 1 {name=p8 sig_type=std_logic lab=release}
C {gnd.sym} -360 -130 0 0 {name=l9 lab=0}
C {capa.sym} 560 -400 0 0 {name=cbl m=1 value=20f}
C {gnd.sym} 560 -370 0 0 {name=l18 lab=0}
C {capa.sym} 960 -400 0 0 {name=cblb m=1 value=20f}
C {gnd.sym} 960 -370 0 0 {name=l27 lab=0}
C {code_shown.sym} -360 0 0 0 {name=commands only_toplevel=false value=".param stored_q=0
* The standby interval in seconds. The cace block overrides it.
.param standby=1m
.csparam standby=\{standby\}
.nodeset v(xdut.q)=\{stored_q\} v(xdut.qb)=\{vdd - stored_q\}
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e15
.option gmin=1e-15

.control
* The state is chosen by the nodeset, because every DC point starts afresh
* under the HSPICE behaviour that signoff sets. The one reset that changes it
* keeps the sample's mismatch under signoff.
let vhigh = @vsup[dc]
set vhigh = \\"$&vhigh\\"
set bottom = 0.05
set top = 1.2
set resolution = 0.005
* ngspice puts a vector into a command with six digits and meas reads one with
* seven, and a 100 ms standby needs nine. So meas counts the read and the check
* from time = standby, and the stop of the tran line moves up one digit where
* its six digits fall below the check.
set tread = 2.156e-6
set tcheck = 2.18e-6
let stop_time = standby + 2.19e-6
set tend = \\"$&stop_time\\"
let digit = 10 ^ (floor(log10(stop_time)) - 5)
if $tend lt (stop_time - digit / 10)
  let stop_time = stop_time + digit
  set tend = \\"$&stop_time\\"
end
* A change of one bit in a supply corner can flip a transient at its boundary
* (ligret:drv-timestep in signoff/pending). So the corners after the standby go
* in as text where six digits hold them to 1 ps, as at 1 ms, and otherwise as
* stand-ins that a vector of exact times replaces.
let hold_end = standby + 1.05e-6
set written = 1
foreach piece 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let up_time = hold_end + $piece * 5e-8
  set up_text = \\"$&up_time\\"
  if abs($up_text - up_time) gt 1e-12
    set written = 0
  end
end
set transients = 0

foreach state 0 1

  if $state = 1
    alterparam stored_q = $vhigh
    reset
  end

  * STATIC SEARCH
  * The nodeset state is held or lost at each supply.
  * A lost state leaves one solution with a split of a few mV at fs, whose sign
  * means nothing, so a held state must split by more than half the supply.
  set phase = 1
  while $phase lt 4
    if $phase = 1
      set vtest = $top
    end
    if $phase = 2
      set vtest = $bottom
    end
    if $phase = 3
      let mid = ($lo + $hi) / 2
      set vtest = \\"$&mid\\"
    end
    alter @vsup[dc] = $vtest
    op
    let split = v(xdut.qb) - v(xdut.q)
    if $state = 1
      let split = -split
    end
    let kept = split gt (0.5 * $vtest)
    set kept = \\"$&kept\\"
    destroy all
    if $phase = 3
      if $kept = 1
        set hi = $vtest
      else
        set lo = $vtest
      end
      let width = $hi - $lo
      if width le $resolution
        set phase = 4
      end
    end
    if $phase = 2
      if $kept = 1
        set hi = $bottom
        set phase = 4
      else
        set lo = $bottom
        set phase = 3
      end
    end
    if $phase = 1
      set hi = $top
      if $kept = 1
        set phase = 2
      else
        set phase = 4
      end
    end
  end
  set static = $hi
  alter @vsup[dc] = $vhigh

  * TRANSIENT CONFIRMATION
  * Transients at the static value and 20 mV either side, bisection where they disagree.
  if $state = 0
    alter @vblw[pwl] = [ 0 0 2e-9 0 2.2e-9 -$vhigh 3e-8 -$vhigh 3.02e-8 0 ]
    alter @vblbw[pwl] = [ 0 0 1 0 ]
  else
    alter @vblw[pwl] = [ 0 0 1 0 ]
    alter @vblbw[pwl] = [ 0 0 2e-9 0 2.2e-9 -$vhigh 3e-8 -$vhigh 3.02e-8 0 ]
  end
  let below = $static - 0.02
  let above = $static + 0.02
  if below lt $bottom
    let below = $bottom
  end
  if above gt $top
    let above = $top
  end
  set below = \\"$&below\\"
  set above = \\"$&above\\"
  set phase = 1
  while $phase lt 6
    if $phase = 1
      set vtest = $below
    end
    if $phase = 2
      set vtest = $static
    end
    if $phase = 3
      set vtest = $above
    end
    if $phase = 4
      set vtest = $top
    end
    if $phase = 5
      let mid = ($lo + $hi) / 2
      set vtest = \\"$&mid\\"
    end
    * Both ramps are cut into 50 ns pieces, whose corners are breakpoints, because
    * the cell can flip on the way up and a 1 us step would pass over it.
    set ramp = \\"\\"
    foreach piece 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let down_time = 5e-8 + $piece * 5e-8
      let down_level = $vhigh + ($vtest - $vhigh) * $piece / 20
      set ramp = \\"$ramp $&down_time $&down_level\\"
    end
    set ramp = \\"$ramp 1.05e-6 $vtest\\"
    foreach piece 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
      let up_time = hold_end + $piece * 5e-8
      if $written = 0
        let up_time = 2.1e-6 + $piece * 5e-8
      end
      let up_level = $vtest + ($vhigh - $vtest) * $piece / 20
      set ramp = \\"$ramp $&up_time $&up_level\\"
    end
    alter @vsup[pwl] = [ 0 $vhigh 5e-8 $vhigh $ramp ]
    if $written = 0
      let wave = @vsup[pwl]
      foreach piece 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
        let corner = 44 + 2 * $piece
        let wave[corner] = hold_end + $piece * 5e-8
      end
      alter @vsup[pwl] = wave
    end
    tran 1n $tend 0 1u
    let since = time - standby
    setscale since
    let transients = $transients + 1
    set transients = \\"$&transients\\"
    meas tran bl_read find v(bl) at=$tread
    meas tran blb_read find v(blb) at=$tread
    meas tran q_after find v(xdut.q) at=$tcheck
    meas tran qb_after find v(xdut.qb) at=$tcheck
    if $state = 0
      let ok = (blb_read - bl_read ge 0.1) and (qb_after gt q_after)
    else
      let ok = (bl_read - blb_read ge 0.1) and (q_after gt qb_after)
    end
    set ok = \\"$&ok\\"
    destroy all
    if $phase = 5
      if $ok = 1
        set hi = $vtest
      else
        set lo = $vtest
      end
      let width = $hi - $lo
      if width le $resolution
        set phase = 6
      end
    end
    if $phase = 4
      if $ok = 1
        set lo = $bottom
        set hi = $top
        set phase = 5
      else
        set hi = $top
        set phase = 6
      end
    end
    if $phase = 3
      set pass_above = $ok
      set phase = 4
      if $pass_above = 1
        if $pass_below = 0
          set phase = 5
          if $pass_static = 1
            set lo = $below
            set hi = $static
          else
            set lo = $static
            set hi = $above
          end
        end
        if $pass_below = 1
          let atbottom = $below le $bottom
          if atbottom
            set hi = $bottom
            set phase = 6
          end
        end
      end
    end
    if $phase = 2
      set pass_static = $ok
      set phase = 3
    end
    if $phase = 1
      set pass_below = $ok
      set phase = 2
    end
  end
  * STATE DRV
  * A state's DRV is the larger of its static and transient values, because a
  * lost state can decay more slowly than the standby interval.
  set static_state_$state = $static
  set tran_state_$state = $hi
  set drv_state_$state = $hi
  if $static gt $hi
    set drv_state_$state = $static
  end
end

* RESULTS
* Each figure is kept in a variable of its name for the CACE data file.
set drv_static_q0_v = $static_state_0
set drv_static_q1_v = $static_state_1
set drv_static_v = $static_state_0
if $static_state_1 gt $static_state_0
  set drv_static_v = $static_state_1
end
set drv_tran_q0_v = $tran_state_0
set drv_tran_q1_v = $tran_state_1
set drv_tran_v = $tran_state_0
if $tran_state_1 gt $tran_state_0
  set drv_tran_v = $tran_state_1
end
set drv_q0_v = $drv_state_0
set drv_q1_v = $drv_state_1
set drv_v = $drv_state_0
if $drv_state_1 gt $drv_state_0
  set drv_v = $drv_state_1
end
set drv_transients = $transients
echo \\"drv_static_q0_v = $drv_static_q0_v\\"
echo \\"drv_static_q1_v = $drv_static_q1_v\\"
echo \\"drv_static_v = $drv_static_v\\"
echo \\"drv_tran_q0_v = $drv_tran_q0_v\\"
echo \\"drv_tran_q1_v = $drv_tran_q1_v\\"
echo \\"drv_tran_v = $drv_tran_v\\"
echo \\"drv_q0_v = $drv_q0_v\\"
echo \\"drv_q1_v = $drv_q1_v\\"
echo \\"drv_v = $drv_v\\"
echo \\"drv_transients = $drv_transients\\"
.endc"}
C {code_shown.sym} 1400 0 0 0 {name=cace only_toplevel=false spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER
* signoff supplies the models, seed, temperature, supply and cell itself,
* so make decks leaves this block out of its decks.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
* The standby interval in seconds, after the commands block's 1 ms.
.param standby=CACE\{standby\}
.include CACE\{DUT_path\}
.control
echo \\"$drv_static_q0_v $drv_static_q1_v $drv_static_v $drv_tran_q0_v $drv_tran_q1_v $drv_tran_v $drv_q0_v $drv_q1_v $drv_v $drv_transients\\" > CACE\{filename\}_CACE\{N\}.data
.endc"}
