# The standby rail

The rail holds a bank of cells at Vret (0.480 V, from `blocks/stbyrail/vret.spice`) in standby and
connects it to VDD in active mode. It is a linear regulator. A pfet header passes the bank's current,
an amplifier of our own transistors drives the header, and a res_high_po ladder from the rail feeds
back a fraction of the rail to a reference of about 0.14 V. The figures here are on the schematic.
The layout comes with the next piece of work.

| port | direction | note |
|---|---|---|
| `VDD` | supply | 1.8 V |
| `VSS` | ground | |
| `VRAIL` | output | the bank's supply |
| `STBY` | input | high in standby; low pulls the header fully on |

## Circuit

- **Reference.** A diode-connected nfet_01v8 (16 by 16 um) sets a gate voltage, and an nfet_01v8_lvt
  source follower (64 by 8 um) on that gate, loaded by a copy of the diode's current, gives `ref`, the
  difference of the two threshold voltages plus a small term proportional to temperature. It does not
  follow VDD, and in a probe at 0.5 nA on smaller devices it stayed within 0.134 to 0.146 V over the
  five corners at -40 C, 27 C and 125 C. A MIM capacitor of 30 by 30 um (about 1.8 pF) holds `ref`,
  because without it the amplifier's tail coupled into `ref` and the loop latched.
- **Bias.** A weak-inversion beta multiplier with a res_high_po resistor gives about 2 nA per
  branch. A long pfet_01v8 held off leaks into it as its start-up. A short pfet_01v8_lvt there leaked
  134 nA at fs, so we changed it.
- **Amplifier and header.** A pfet pair (32 by 16 um each) with an nfet mirror (16 by 4 um) drives a
  small nfet, which sinks the current of a diode-connected pfet. The two header fingers mirror that
  diode, so the amplifier drives a low-impedance node and the rail's capacitance (bank and decap)
  sets the dominant pole. With `STBY` low an nfet pulls the header's gate to VSS. The pair and the
  mirror are large for the offset. With 4 by 2 um and 0.42 by 0.5 um they gave a 3-sigma offset of
  about 314 mV at the rail over 20 samples, which the mismatch row caught, and with today's sizes it
  is 13.7 mV. A mirror of 8 by 16 um gave 11.4 mV, but its gain set the loop ringing without end at sf
  and 27 C, so the mirror is short. The amplifier's fixed tail carries four times a bias branch's current (`tail_w` 4 um).
- **Ladder.** The upper leg (66 segments) runs from the rail to `fb` and the lower leg (26 segments)
  from `fb` to VSS, each segment one res_high_po of 0.35 by 1000 um, and it draws 5.6 nA at Vret. The
  rail is `ref` times 92/26 plus the amplifier's offset. Halving a leg moves the rail to about 0.31 V
  or 0.83 V, far outside
  the band, which is what the two planted faults do. Two MIM capacitors across the legs (64 and 70 um
  sides) make `fb` follow the rail at high frequency. The upper one is larger than the ratio alone
  asks, because the legs' own capacitance to the substrate loads `fb`, and with a matched pair `fb`
  still lagged the falling rail at 125 C by some 80 mV.
- **Decap.** A cap_mim_m3_1 of 140 by 140 um (about 39 pF) beside the bank's own 185 pF.

The sizes are in `blocks/stbyrail/params.tcl`, which `blocks/stbyrail/xschem/make_stbyrail.py` turns
into the schematic, and the fixed device sizes are in the generator. `ligret rail stbyrail` wrote the
ladder's counts, the header's fingers and the tail's width there (run
`rail-stbyrail-size-cells65536-own`). It measures the reference at tt, sets the counts for Vret with
both legs even and a ladder current of at most 6 nA, takes the least header fingers that keep the
rail at 90% of VDD in active mode at fs, 125 C, 1.62 V, and the widest tail whose draw at tt stays
under 25 nA.

## The bench

`rail` (`blocks/stbyrail/cace/templates/tb_rail.sch`, netlisted to `blocks/stbyrail/benches/rail.sp`)
loads the rail with two extracted cells, one in each state, each with its whole current (VDD, BL and
BLB) mirrored 32,767 times, so that the bank of 65,536 cells has both current and capacitance. It runs
100 us active, 100 ms of standby and 300 us active again, with the step capped at 2 us. With a 1 ms
cap Newton put both load cells on their metastable point at the entry into the band, which the
mirror then multiplied into a bank crowbar current, and a 20 us cap damped the loop's ringing in the
integration, so that a rail that rang at sf read as settled.

| figure | definition |
|---|---|
| `band_mv` | the least distance inside the band from the floor (0.430 V) to Vret plus the same distance (0.530 V); the floor side over the whole run, the upper side over the second half of the time from the first entry into the band to the end of standby |
| `error_mv` | the largest distance from Vret over that same second half |
| `standby_ratio` | the current from VDD at the end of standby over the bank's current at VDD just before standby |
| `draw_na` | the current from VDD at the end of standby less the bank's current then |
| `entry_ms` | the time from `STBY` rising to the first entry into the band |
| `return_us` | the time from `STBY` falling until the rail reaches 90% of VDD |
| `vrail_mv` | the rail at the end of standby |

The rail enters the band at its upper edge, so a band or error taken from the very entry would read
0 mV and 50 mV by construction. We take both over the settled half instead. At 125 C the header's
drop keeps the rail about 90 mV below VDD in active mode, so the return is judged at 90% of VDD.

## Figures

`signoff run signoff/stbyrail.toml` on the schematic, at the commit of this note (the five corners with
their resistor and capacitor corners, 1.8 V, 27 C).

| corner | band_mv | error_mv | standby_ratio | draw_na |
|---|---|---|---|---|
| tt | 46.2 | 3.8 | 0.184 | 17.5 |
| ss | 35.6 | 14.4 | 0.122 | 16.5 |
| ff | 42.4 | 7.6 | 0.287 | 19.7 |
| sf | 38.4 | 11.4 | 0.301 | 16.8 |
| fs | 47.9 | 2.1 | 0.216 | 22.4 |

The draw stays under the design target of 25 nA and far under the budget of 98.3 nA. Over the 20
mismatch samples at tt (seed 1, rows `rail_band_mismatch` and `rail_offset`) the band is 35.2 mV or
more in every sample, and the rail lies between 462.4 and 489.7 mV at the mean less and plus 3 sigma
(3 sigma 13.7 mV). The worst error over the corners and the 3-sigma offset add to 28.0 mV, inside the
30 mV rail-error allowance with 2 mV to spare. `ligret rail stbyrail --vret check` makes the same check on the own
engine, whose corners keep resistors and capacitors typical, so its worst error differs from
signoff's (listed in pending as `ligret:rail`).

The crossings run at tt in the same sign-off (`rail_band_crossings`, binding, and
`standby_ratio_crossings`, stretch).

| temperature, VDD | band_mv | standby_ratio |
|---|---|---|
| -40 C, 1.62 V | 47.3 | 0.468 |
| -40 C, 1.98 V | 42.1 | 0.044 |
| 125 C, 1.62 V | -1036 | no meaning |
| 125 C, 1.98 V | -1418 | no meaning |

At 125 C the rail misses its band. At the bank's load of about 5 uA the loop is unstable (see Step
response below), and the rail swings between about 0 V and 1.9 V, so the standby ratio there reads a
sample of that swing. Even a stable loop would have a hard entry there. The bank discharges the rail at
about 25 mV/us, and the amplifier sits in saturation until `fb` crosses `ref`. With the small amplifier
of an earlier sizing the rail undershot to about 0.3 V, and the bench's two load cells lost their state.
This is a listed miss (`stbyrail:spec:rail_band_crossings/schematic`). We made three attempts, all on
the schematic at tt and 125 C.

1. A 200 fF capacitor from the rail to the header's gate, to turn the header on from the rail's fall
   itself: no change in the band, since the header current it adds is some 0.2 uA against a 4.8 uA
   bank.
2. A four times larger fixed tail current in the amplifier: the band went from -64 mV to -40 mV at
   1.98 V on an earlier sizing and stayed negative.
3. A larger feed-forward capacitor over the upper leg, so that `fb` leads the falling rail: with the
   small amplifier it brought the band to +20.6 and +29.1 mV in our probes, but the result moved with
   the time step and with ngspice's compatibility mode, and the large amplifier that the offset needs
   is slower and rings at the heavy load.

The amplifier's bias is fixed at a few nA, while the header's transconductance grows with the bank's
current, so the loop's crossover passes the amplifier's own poles as the load grows. A fourth probe
added a tail that mirrors the header's current (a pfet on the header's gate, 1/76, 1/19 or 1/9.5 of
it): the loop then rang without end even at tt and 27 C, and the rail at 125 C and 1.62 V settled
nowhere near Vret (576 to 748 mV at the end of standby), so the tail follows no load today. The next
step is a compensation that splits the amplifier's poles from the rail's at the heavy load.

## Step response

A phase margin needs the loop broken inside the block, so we judge the loop by its answer to a load
step instead. `step` (`blocks/stbyrail/cace/templates/tb_step.sch`, netlisted to
`blocks/stbyrail/benches/step.sp`) loads the rail with the bank of the rail bench and starts in standby,
with `STBY` high from the start. The load cells hold their states by an `.ic`, and Vret is only the
rail's first guess, so that the operating point is the regulated rail. An `.ic` on the rail itself held
the amplifier off balance in the operating point, and at -40 C the released header lifted the rail to
1.7 V. After 1 ms a current source from `VRAIL` to `VSS` steps up with a 1 us edge, holds for 2 ms and
steps back down, and the run ends 2 ms later. The step is half the bank's current 10 us before it, and
at least 20 nA. The floor moves the rail by 2 to 3 mV at tt, past the 1 mV window of the settling time,
and a step of 30 nA at tt and 27 C already sets the loop ringing without end. The time step is capped
at 2 us, as in the rail bench.

| figure | definition |
|---|---|
| `vstep_mv` | the rail at the step up |
| `dip_mv` | `vstep_mv` less the lowest rail while the step holds |
| `overshoot_mv` | the highest rail from that lowest point to the step down, less the final value (the rail at the step down), and 0 when the rail stays below it |
| `rise_mv` | the highest rail after the step down less the final value |
| `settle_us` | the time from the step up until the rail is within 1 mV of the final value for good |
| `step_na` | the step's height |
| `bank_na` | the bank's current 10 us before the step |

A run gives no figure when the rail moves by 0.1 mV or more over the second half of the time before
the step. It gives no overshoot, rise or settling time when the rail is not within 1 mV of the final
value in the second half of the hold, and no settling time when the rail never leaves that window. The
figure is then printed as a word, which fails the run.

The lightest load is at tt and -40 C and the heaviest at fs and 125 C. The stretch rows
`step_overshoot_light` and `step_overshoot_heavy` of `signoff/stbyrail.toml` print the overshoot there
against 1 mV, the settling window, so that a loop that rings little settles at its first recovery.

| corner, temperature | step_na | bank_na | vstep_mv | dip_mv | overshoot_mv | rise_mv | settle_us |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 20 | 0.19 | 485.35 | 3.15 | 1.24 | 2.47 | 202.1 |
| tt, 27 C | 20 | 11.2 | 476.20 | 2.31 | 1.24 | 2.05 | 180.0 |
| ff, 27 C | 20 | 26.7 | 483.90 | 1.86 | 1.42 | 1.74 | 312.8 |
| sf, 27 C | 29 | 58.4 | no figure (rings without end) | | | | |
| fs, 125 C | no figure | | | | | | |

The runs are `ligret bench stbyrail step --engine own` on the schematic at 1.8 V (runs
`bench-stbyrail-step-tt-own-nominal-1.8v--40c` and `bench-stbyrail-step-tt+ss+ff+sf+fs-own-nominal-1.8v-27c`,
where ss and fs settle as tt does). The rail's sign-off gives the same overshoot at tt and -40 C,
1.24 mV, and no value at fs and 125 C.

The loop is lightly damped even at the lightest load. After the dip the rail passes its final value by
about 40% of the dip at -40 C and by half of it at 27 C, and it takes 180 to 310 us to stay within
1 mV. The damping falls as the load grows. At sf and 27 C the step sets the rail ringing without end,
and at fs and 125 C the loop does not hold its operating point at all. The header's transconductance,
which grows with the bank's current, moves the loop's crossover past the amplifier's own poles, which
stay where its few nA of bias put them. The loop needs a bias that follows the load before the step
rows can be met (pending `ligret:rail-stability`).

## Faults

Both ladder faults (`tests/faults/ladder_upper_halved.patch` and `ladder_lower_halved.patch`) change
`params.tcl`, rebuild the netlist and fail `rail_band` through its figure in the sign-off above.

## Not done yet

- The layout, its extraction and the rows on the extracted rail.
- A loop that holds the heavy load and rings little at the light one, and a phase margin (pending
  `ligret:rail-stability`).
