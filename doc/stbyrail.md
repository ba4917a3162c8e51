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

- **Reference.** A diode-connected nfet_01v8 sets a gate voltage, and an nfet_01v8_lvt source
  follower on that gate, loaded by a copy of the diode's current, gives `ref`, the difference of the
  two threshold voltages plus a small term proportional to temperature. It does not follow VDD, and
  in a probe at 0.5 nA it stayed within 0.134 to 0.146 V over the five corners at -40 C, 27 C and
  125 C. A MIM capacitor of 30 by 30 um (about 1.8 pF) holds `ref`, because without it the
  amplifier's tail coupled into `ref` and the loop latched.
- **Bias.** A weak-inversion beta multiplier with a res_high_po resistor gives about 2 nA per
  branch. A long pfet_01v8 held off leaks into it as its start-up. A short pfet_01v8_lvt there leaked
  134 nA at fs, so we changed it.
- **Amplifier and header.** A pfet pair with an nfet mirror drives a small nfet, which sinks the
  current of a diode-connected pfet. The header fingers mirror that diode, so the amplifier drives
  a low-impedance node and the rail's capacitance (bank and decap) sets the dominant pole. With
  `STBY` low an nfet pulls the header's gate to VSS.
- **Ladder.** The upper leg (64 segments) runs from the rail to `fb` and the lower leg (26 segments)
  from `fb` to VSS, each segment one res_high_po of 0.35 by 1000 um. The rail is `ref` times 90/26.
  Halving a leg moves the rail to about 0.31 V or 0.83 V, far outside the band, which is what the
  two planted faults do. Two MIM capacitors across the legs keep `fb` following the rail at high
  frequency, since the ladder's own capacitance delayed `fb` by some 70 us and the rail fell through
  its band at 125 C before the amplifier saw it.
- **Decap.** A cap_mim_m3_1 of 140 by 140 um (about 39 pF) beside the bank's own 185 pF.

The sizes are in `blocks/stbyrail/params.tcl`, which `blocks/stbyrail/xschem/make_stbyrail.py` turns
into the schematic. We set them by hand from the probes below. `ligret rail stbyrail` does not size
the rail yet (pending `ligret:rail`).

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

The rail enters the band at its upper edge, so a band or error taken from the very entry would read
0 mV and 50 mV by construction. We take both over the settled half instead. At 125 C the header's
drop keeps the rail about 90 mV below VDD in active mode, so the return is judged at 90% of VDD.

## Figures

`signoff run signoff/stbyrail.toml` on the schematic, commit of this note (the five corners with
their resistor and capacitor corners, 1.8 V, 27 C).

| corner | band_mv | error_mv | standby_ratio | draw_na |
|---|---|---|---|---|
| tt | 44.9 | 4.0 | 0.181 | 17.0 |
| ss | 35.5 | 13.8 | 0.120 | 16.0 |
| ff | 43.4 | 6.6 | 0.284 | 19.2 |
| sf | 29.9 | 12.3 | 0.299 | 16.3 |
| fs | 47.9 | 2.1 | 0.213 | 21.9 |

The draw stays under the design target of 25 nA and far under the budget of 98.3 nA. The worst error,
13.8 mV at ss, is inside the 30 mV allowance, but it holds no mismatch offset yet, because the
mismatch row is not built (pending `ligret:rail-offset`).

The crossings run at tt in the same sign-off (`rail_band_crossings`, binding, and
`standby_ratio_crossings`, stretch).

| temperature, VDD | band_mv | standby_ratio |
|---|---|---|
| -40 C, 1.62 V | 48.6 | 0.455 |
| -40 C, 1.98 V | 41.3 | 0.043 |
| 125 C, 1.62 V | -128.0 | 0.758 |
| 125 C, 1.98 V | -169.8 | 0.661 |

At 125 C the rail misses its band. The bank's 4.8 uA discharges the rail at about 25 mV/us, the
amplifier sits in saturation until the rail crosses Vret and needs some 3 us to turn the header on,
and the rail undershoots to about 0.3 V before it settles at 451 to 459 mV. A larger tail current
(16 nA) and a 200 fF capacitor from the rail to the header's gate did not remove it in our probes.
This is a listed miss (`stbyrail:spec:rail_band_crossings/schematic`).

## Faults

Both ladder faults (`tests/faults/ladder_upper_halved.patch` and `ladder_lower_halved.patch`) change
`params.tcl`, rebuild the netlist and fail `rail_band` through its figure in the sign-off above.

## Not done yet

- The layout, its extraction and the rows on the extracted rail.
- The mismatch row, and a phase-margin or step-response figure (pending `ligret:rail-offset`).
- `ligret rail stbyrail` sizing, its `--vret check` against the measured error, and `ligret ecc` with
  the measured draw (pending `ligret:rail`).
