snm bench for cell6t
xdut bl blb wl vcell 0 cell6t
vsup vcell 0 dc {vdd}
vwl wl 0 dc {vdd}
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}
vforceq forceq 0 dc 0
vforceqb forceqb 0 dc 0
rforceq forceq xdut.q 1e15
rforceqb forceqb xdut.qb 1e15

.control
* The loop is broken by forcing one storage node through 1 mOhm, so the other
* half of the cell only loads the source.
set wr_singlescale
set wr_vecnames
let vhigh = @vsup[dc]
set vhigh = "$&vhigh"
* word line 1: read bias, 0: hold bias
foreach wordline 1 0
  set bias = read
  if $wordline = 0
    set bias = hold
    alter @vwl[dc] = 0
  end
  alter rforceq 1e-3
  dc vforceq 0 $vhigh 0.01
  wrdata snm_{$bias}_fwd.dat v(xdut.qb)
  destroy all
  alter rforceq 1e15
  alter rforceqb 1e-3
  dc vforceqb 0 $vhigh 0.01
  wrdata snm_{$bias}_rev.dat v(xdut.q)
  destroy all
  alter rforceqb 1e15
end
.endc
.end
