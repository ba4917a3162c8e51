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
- **Amplifier and header.** A pfet pair (32 by 16 um each) with an nfet mirror (8 by 16 um) drives a
  small nfet, which sinks the current of a diode-connected pfet. The two header fingers mirror that
  diode, so the amplifier drives a low-impedance node and the rail's capacitance (bank and decap)
  sets the dominant pole. With `STBY` low an nfet pulls the header's gate to VSS. The pair and the
  mirror are large for the offset. With 4 by 2 um and 0.42 by 0.5 um they gave a 3-sigma offset of
  about 314 mV at the rail over 20 samples, which the mismatch row caught, and with today's sizes it
  is 11.4 mV. The amplifier's fixed tail carries four times a bias branch's current (`tail_w` 4 um).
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
100 us active, 200 ms of standby and 300 us active again, with the step capped at 20 us. With a 1 ms
cap Newton put both load cells on their metastable point at the entry into the band, which the
mirror then multiplied into a bank crowbar current.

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
| tt | 49.1 | 0.9 | 0.184 | 17.5 |
| ss | 38.5 | 11.5 | 0.123 | 16.5 |
| ff | 39.5 | 10.5 | 0.287 | 19.8 |
| sf | 41.6 | 8.4 | 0.301 | 16.8 |
| fs | 44.9 | 5.1 | 0.216 | 22.4 |

The draw stays under the design target of 25 nA and far under the budget of 98.3 nA. Over the 20
mismatch samples at tt (seed 1, rows `rail_band_mismatch` and `rail_offset`) the band is 40.9 mV or
more in every sample, and the rail lies between 467.5 and 490.3 mV at the mean less and plus 3 sigma
(3 sigma 11.4 mV). The worst error over the corners and the 3-sigma offset add to 22.9 mV, inside the
30 mV rail-error allowance. `ligret rail stbyrail --vret check` makes the same check on the own
engine, whose corners keep resistors and capacitors typical, so its worst error differs from
signoff's (listed in pending as `ligret:rail`).

The crossings run at tt in the same sign-off (`rail_band_crossings`, binding, and
`standby_ratio_crossings`, stretch).

| temperature, VDD | band_mv | standby_ratio |
|---|---|---|
| -40 C, 1.62 V | 45.0 | 0.469 |
| -40 C, 1.98 V | 39.8 | 0.044 |
| 125 C, 1.62 V | -176.2 | 9.45 |
| 125 C, 1.98 V | -179.4 | 15.96 |

At 125 C the rail misses its band. The bank's 4.8 uA discharges the rail at about 25 mV/us, the
amplifier sits in saturation until `fb` crosses `ref`, and the rail undershoots far enough that the
bench's two load cells lose their state, after which the mirrored bank draws microamperes (hence the
ratios of 9 and 16). This is a listed miss (`stbyrail:spec:rail_band_crossings/schematic`). We made
three attempts, all on the schematic at tt and 125 C.

1. A 200 fF capacitor from the rail to the header's gate, to turn the header on from the rail's fall
   itself: no change in the band, since the header current it adds is some 0.2 uA against a 4.8 uA
   bank.
2. A four times larger fixed tail current in the amplifier: the band went from -64 mV to -40 mV at
   1.98 V on an earlier sizing and stayed negative.
3. A larger feed-forward capacitor over the upper leg, so that `fb` leads the falling rail: with the
   small amplifier it brought the band to +20.6 and +29.1 mV in our probes, but the result moved with
   the time step and with ngspice's compatibility mode, and the large amplifier that the offset needs
   is slower again, so the bench misses at both supplies.

The slow node of the large amplifier is its mirror's gate (about 2 pF). The next step is a faster
path around it for the entry, or a load-dependent bias of the amplifier.

## Faults

Both ladder faults (`tests/faults/ladder_upper_halved.patch` and `ladder_lower_halved.patch`) change
`params.tcl`, rebuild the netlist and fail `rail_band` through its figure in the sign-off above.

## Not done yet

- The layout, its extraction and the rows on the extracted rail.
- A phase-margin or step-response figure at the lightest and heaviest load (pending
  `ligret:rail-stability`).
