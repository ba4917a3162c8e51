drv bench for cell6t
xdut bl blb wl vcell 0 cell6t
vsup vcell 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vwl wl 0 dc 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0 1.002151m 0 1.0021512m {vdd} 1.002161m {vdd} 1.0021612m 0)
ebl bldrive 0 vcell 0 1
eblb blbdrive 0 vcell 0 1
vblw bld bldrive dc 0 pwl(0 0 1 0)
vblbw blbd blbdrive dc 0 pwl(0 0 1 0)
sbl bld bl release 0 precharge
sblb blbd blb release 0 precharge
vrel release 0 dc 1 pwl(0 1 1.00215m 1 1.0021502m 0)
cbl bl 0 20f
cblb blb 0 20f
.param stored_q=0
.nodeset v(xdut.q)={stored_q} v(xdut.qb)={vdd - stored_q}
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e15
.option gmin=1e-15

.control
* The state is chosen by the nodeset, because every DC point starts afresh
* under the HSPICE behaviour that signoff sets. The one reset that changes it
* keeps the sample's mismatch under signoff.
let vhigh = @vsup[dc]
set vhigh = "$&vhigh"
set bottom = 0.05
set top = 1.2
set resolution = 0.005
set tread = 1.002156e-3
set tcheck = 1.00218e-3
set tend = 1.00219e-3
set transients = 0

foreach state 0 1

  if $state = 1
    alterparam stored_q = $vhigh
    reset
  end

  * static search: the nodeset state at each supply, held or lost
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
      set vtest = "$&mid"
    end
    alter @vsup[dc] = $vtest
    op
    let split = v(xdut.qb) - v(xdut.q)
    if $state = 1
      let split = -split
    end
    let kept = split gt (0.5 * $vtest)
    set kept = "$&kept"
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

  * transient confirmation at the static value and 20 mV either side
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
  set below = "$&below"
  set above = "$&above"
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
      set vtest = "$&mid"
    end
    * Both ramps are cut into 50 ns pieces, whose corners are breakpoints, because
    * the cell can flip on the way up and a 1 us step would pass over it.
    set ramp = ""
    foreach piece 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let down_time = 5e-8 + $piece * 5e-8
      let down_level = $vhigh + ($vtest - $vhigh) * $piece / 20
      set ramp = "$ramp $&down_time $&down_level"
    end
    set ramp = "$ramp 1.05e-6 $vtest 1.00105e-3 $vtest"
    foreach piece 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let up_time = 1.00105e-3 + $piece * 5e-8
      let up_level = $vtest + ($vhigh - $vtest) * $piece / 20
      set ramp = "$ramp $&up_time $&up_level"
    end
    alter @vsup[pwl] = [ 0 $vhigh 5e-8 $vhigh $ramp 1.00205e-3 $vhigh ]
    tran 1n $tend 0 1u
    let transients = $transients + 1
    set transients = "$&transients"
    meas tran bl_read find v(bl) at=$tread
    meas tran blb_read find v(blb) at=$tread
    meas tran q_after find v(xdut.q) at=$tcheck
    meas tran qb_after find v(xdut.qb) at=$tcheck
    if $state = 0
      let ok = (blb_read - bl_read ge 0.1) and (qb_after gt q_after)
    else
      let ok = (bl_read - blb_read ge 0.1) and (q_after gt qb_after)
    end
    set ok = "$&ok"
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
  set drv_state_$state = $hi
  set static_state_$state = $static
end

echo "drv_q0_v = $drv_state_0"
echo "drv_q1_v = $drv_state_1"
let drv = $drv_state_0
if $drv_state_1 gt $drv_state_0
  let drv = $drv_state_1
end
echo "drv_v = $&drv"
echo "drv_static_q0_v = $static_state_0"
echo "drv_static_q1_v = $static_state_1"
let static = $static_state_0
if $static_state_1 gt $static_state_0
  let static = $static_state_1
end
echo "drv_static_v = $&static"
echo "drv_transients = $transients"
.endc
.end
