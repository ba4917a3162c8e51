leak bench for cell6t
xdut bl blb wl vcell 0 cell6t
vsup vcell 0 dc {vdd}
vwl wl 0 dc 0
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}
.param stored_q=0
.nodeset v(xdut.q)={stored_q} v(xdut.qb)={vdd - stored_q}
.option gmin=1e-15

.control
* The nodeset chooses the state. The reset that changes it keeps the
* sample's mismatch under signoff.
let vhigh = @vsup[dc]
set vhigh = "$&vhigh"
foreach state 0 1
  if $state = 1
    alterparam stored_q = $vhigh
    reset
  end
  * lines 1: bit lines at the supply (the standby bias), 0: at 0 V
  foreach lines 1 0
    let level = $lines * $vhigh
    set level = "$&level"
    alter @vbl[dc] = $level
    alter @vblb[dc] = $level
    op
    let kept = ((v(xdut.q) - v(xdut.qb)) * (2 * $state - 1)) gt 0
    let current = -(i(vsup) + i(vbl) + i(vblb)) * 1e12
    set kept = "$&kept"
    if $kept = 1
      set leak_{$lines}_{$state} = "$&current"
    else
      set leak_{$lines}_{$state} = lost
    end
    destroy all
  end
end
echo "leak_q0_pa = $leak_1_0"
echo "leak_q1_pa = $leak_1_1"
let worst = $leak_1_0
if $leak_1_1 gt $leak_1_0
  let worst = $leak_1_1
end
echo "leak_pa = $&worst"
echo "leak_bitlines_low_q0_pa = $leak_0_0"
echo "leak_bitlines_low_q1_pa = $leak_0_1"
.endc
.end
