wm bench for cell6t
xdut bl blb wl vcell 0 cell6t
vsup vcell 0 dc {vdd}
vwl wl 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd} 51n {vdd} 51.1n 0)
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
let vhigh = @vsup[dc]
set vhigh = "$&vhigh"

* bit-line trip: Q holds 1 while BL falls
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
set trip = "$&trip"
destroy all

* transient writes 20 mV either side of the trip
let below = $trip - 0.02
let above = $trip + 0.02
set below = "$&below"
set above = "$&above"
alter @vbl[dc] = $below
tran 0.05n 80n
meas tran q_below find v(xdut.q) at=75n
meas tran qb_below find v(xdut.qb) at=75n
let flipped_below = qb_below gt q_below
set flipped_below = "$&flipped_below"
destroy all
alter @vbl[dc] = $above
tran 0.05n 80n
meas tran q_above find v(xdut.q) at=75n
meas tran qb_above find v(xdut.qb) at=75n
let held_above = q_above gt qb_above
set held_above = "$&held_above"
destroy all

echo "wm_flips_20mv_below = $flipped_below"
echo "wm_holds_20mv_above = $held_above"
let valid = ($trip gt 0) and ($flipped_below eq 1) and ($held_above eq 1)
set valid = "$&valid"
if $valid = 1
  echo "write_margin_v = $trip"
else
  echo "wm bench: no trip point, or the transient writes disagree with it (trip $trip V)"
end
.endc
.end
