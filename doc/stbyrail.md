# The standby rail

The rail holds a bank of cells at Vret (0.480 V, from `blocks/stbyrail/vret.spice`) in standby and
connects it to VDD in active mode. It is a linear regulator. A pfet header passes the bank's current,
an amplifier of our own transistors drives the header, and a res_high_po ladder from the rail feeds
back a fraction of the rail to a reference of about 0.14 V. It is drawn in Magic and signed off on its
extracted netlist.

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
  follow VDD. A MIM capacitor of 30 by 30 um (about 1.8 pF) holds `ref`, because without it the
  amplifier's tail coupled into `ref` and the loop latched. The branch runs on a pfet of 8 by 8 um from
  the bias, about 4 nA at 125 C, so that the leakage of the drawn follower's source junction moves
  `ref` little (see Layout).
- **Bias.** A weak-inversion beta multiplier with a res_high_po resistor gives about 2 nA per
  branch. A long pfet_01v8 held off leaks into it as its start-up. A short pfet_01v8_lvt there leaked
  134 nA at fs, so we changed it.
- **Amplifier and header.** A pfet pair (16 by 8 um each) with an nfet mirror (16 by 2 um) drives a
  long nfet_01v8_lvt (0.42 by 8 um), which sinks the current of a diode-connected pfet (2.5 by 8 um).
  The two header fingers mirror that diode, which carries the header's current divided by 13. With
  `STBY` low an nfet pulls the header's gate to VSS. The pair and the mirror are sized for the offset
  (3 sigma 14.0 mV at the rail over 20 samples).
- **Compensation.** The header is a current source, so the rail is an integrator whose gain grows with
  the bank's current, from 0.2 nA at -40 C to about 10 uA at 125 C, while the amplifier's output is a
  second slow pole at its few nA. Two MIM units of 30 by 30 um (3.6 pF) from the rail to `a`, the
  mirror's diode side, feed the rail's slope into the mirror and add a zero. A pfet of 0.84 by 8 um on
  the header's gate copies the header's current divided by 38 into a diode. Eight res_high_po segments
  and four MIM units of 30 by 30 um filter it, and a mirror adds four times the filtered copy, the
  header's current divided by 9.5, to the amplifier's fixed tail, so the amplifier's bias follows the
  load. The filter stops a fast positive loop through the tail. It also remembers the fully-on header
  of active mode, which speeds the amplifier at the entry into standby, where the bank at 125 C
  discharges the rail at 20 to 25 mV/us.

  The loop's gain at the header grows with the bank's current faster than the amplifier's poles, and
  with a driver of constant gain the loop would cross unity at 0.2 to 1.3 MHz above about 70 C with no
  phase margin, and the rail would oscillate above its band. The driver takes its gain down as the
  current rises: its nfet and the diode run in moderate to strong inversion at 125 C, where the
  header's current divided by 13 flows, and stay in weak inversion at 27 C. The short mirror and the
  small pair lower the amplifier's gain between its poles. We measured the loop's gain on the
  schematic, broken at the driver nfet's gate with a 1e12 H inductor and a 1 F capacitor at the
  operating point of the rail bench, outside the repository: the least phase margin over tt, ss, ff, sf
  and fs from 27 C to 125 C at 1.8 V, and at 125 C with VDD at 1.62 V and 1.98 V, is 22 degrees (fs,
  100 C); at -40 C it is 76 degrees. The diode's current adds some 0.25 uA to the rail's draw at
  125 C.

  We also tried, on the schematic, a standby nfet_01v8_lvt source follower in place of the header, with
  3 pF on its gate, a preset of that gate in active mode and a bleeder at the entry. It held the band at
  every condition we ran and settled every step within 1 mV, but drew 23 to 32 nA at 27 C and 104 to
  113 nA at fs, 125 C, and needed a ladder of 33 and 13 segments and a dozen more devices, so we kept the
  header. Capacitors from the rail to `o` (wrong sign) or to `h`, and an unfiltered adaptive tail, did
  not stop the oscillation at 125 C. The compensations tried against the oscillation above 70 C are in
  the commit that changed the driver.
- **Ladder.** The upper leg (64 segments) runs from the rail to `fb` and the lower leg (26 segments)
  from `fb` to VSS, each segment one res_high_po of 0.35 by 1000 um, and it draws 5.7 nA at Vret. The
  rail is `ref` times 90/26 plus the amplifier's offset. Halving a leg moves the rail to about 0.31 V
  or 0.83 V, far outside the band, which is what the two planted faults do. MIM capacitors across the
  legs (16 units of 16 um and 25 units of 14 um) make `fb` follow the rail at high frequency.
- **Decap.** 25 cap_mim_m3_1 units of 28 by 28 um (about 40 pF) beside the bank's own 185 pF.

| part | devices | W by L (um) or size |
|---|---|---|
| bias | XPB1, XPB2 pfet_01v8; XNB1, XNB2 nfet_01v8; XSU pfet_01v8 start-up; 38 res_high_po segments | 1 by 8, 1 by 8; 1 by 8, 8 by 8; 0.42 by 1 |
| reference | XPR pfet_01v8; XN2, XN4 nfet_01v8; XN1 nfet_01v8_lvt; one MIM unit | 8 by 8; 16 by 16; 64 by 8; 30 by 30 |
| amplifier | XPT pfet_01v8 tail; XPI1, XPI2 pfet_01v8 pair; XNL1, XNL2 nfet_01v8 mirror | 4 by 8; 16 by 8; 16 by 2 |
| driver and header | XNC nfet_01v8_lvt; XPD pfet_01v8 diode; XPH1, XPH2 pfet_01v8 fingers | 0.42 by 8; 2.5 by 8; 2 by 1 |
| standby control | XIP pfet_01v8, XIN nfet_01v8 inverter; XSW nfet_01v8 | 0.42 by 0.15; 1 by 0.15 |
| compensation | two MIM units from the rail to `a` | 30 by 30 |
| adaptive tail | XPA pfet_01v8 sense; XNA1, XNA2 nfet_01v8; XPA1, XPA2 pfet_01v8; 8 res_high_po segments; four MIM units | 0.84 by 8; 1 by 8; 1 by 8, 4 by 8; 30 by 30 |
| ladder | 64 and 26 res_high_po segments; 16 and 25 MIM units across the legs | 0.35 by 1000; 16 by 16, 14 by 14 |
| decap | 25 MIM units | 28 by 28 |

The sizes are in `blocks/stbyrail/params.tcl`, which `blocks/stbyrail/xschem/make_stbyrail.py` turns
into the schematic, and the fixed device sizes are in the generator. The kit's Magic generator draws
MIM capacitors of at most 30 um on a side, so each capacitor is a number of square units, one instance
each. `ligret rail stbyrail` wrote
the ladder's counts, the header's fingers and the tail's width there (run
`rail-stbyrail-size-cells65536-own`, on the own engine with 6 workers). It measures the reference at
tt, sets the counts for Vret with both legs even and a ladder current of at most 6 nA, takes the least
header fingers that keep the rail at 90% of VDD in active mode at fs, 125 C, 1.62 V, and the widest
tail whose draw at tt stays under 25 nA. With the larger reference branch it moved the upper leg from
66 to 64 segments, and with the present amplifier and driver it left every size as it was (rail 478.1
mV at tt, 27 C).

## Layout

`blocks/stbyrail/layout/stbyrail.tcl` draws the rail in Magic from `params.tcl` and the transistors,
resistors and capacitors of the schematic's netlist (`make layout`, into `build/stbyrail/`). The
script ends with Magic's full DRC, and the Makefile keeps the GDS only when it counts no error.

- **Transistors.** Two rows of single-finger devices, nfets below and pfets in one nwell above, with a
  routing channel between them. Every device has a tap column on each side, tied to its row's rail.
  Source and drain strips and the gate's pad rise on met1 to one met2 track per net in the channel.
  Matched pairs (the input pair, the mirror, the header fingers, the bias pairs) sit side by side. The
  pfet row moves right until no riser of one row passes within 400 nm of a riser of the other.
- **Resistors.** Every segment is one vertical res_high_po strip of 0.35 by 1000 um at a pitch of
  0.83 um, all in one orientation, and met1 bridges at alternate ends make each chain a serpentine: the
  bias resistor, the ladder with `fb` as a tap, and the tail's filter, two empty pitches apart.
- **Capacitors.** The MIM units lie above the resistor field on met3 and met4, one bottom plate and one
  top plate per capacitor.
- **Wiring.** The nets that reach the field run down the right side on met2 trunks, and a met3 bus
  above the field's heads meets each chain's ends and taps. `VDD` and `VSS` are labelled on their met1
  rails, `VRAIL` on its trunk and `STBY` on its track, and the inner nets on their tracks.

The source and drain contacts keep the rule's 55 nm from a long gate and sit further from a short one,
so that the gate's riser passes between them. A first drawing kept 250 nm on every gate, and its
longer diffusions leaked more at 125 C. The schematic gives its transistors no diffusion areas, so
only the extracted netlist sees this leakage. The rail bench's deck from signoff's folder, run alone with
ngspice at tt, 125 C, 1.62 V with a 20 ms standby, gave the rail at 18.9 ms:

| extracted rail | rail (mV) | `ref` (mV) |
|---|---|---|
| first drawing, reference branch 0.5 um | 416.2 | 119.4 |
| the same with every diffusion area set to 0 | 465.2 | 133.2 |
| short diffusions, reference branch 2 um | 427.6 | 122.6 |
| the same with the follower's and its sink's diffusion areas set to 0 | 464.8 | 133.2 |
| short diffusions, reference branch 8 um, its width edited in that netlist | 466.2 | 133.5 |

With the 2 um branch the follower's source junction carried 0.63 nA against the branch's 2.1 nA. The
8 um branch is the committed one, and it also raised `ref` at 27 C, which `ligret rail stbyrail`
answered with the upper leg's 64 segments.

| item | figure |
|---|---|
| size | 135.07 by 1114.05 um |
| area | 150,474 um2 (signoff's `stbyrail.area_um2`) |
| resistor field | 136 strips over 140 pitches, about 117 by 1004 um |
| MIM above the field | 34,900 um2 |
| bank of 65,536 cells | 593,200 um2 (3.34 by 2.71 um a cell) |
| rail against the bank | 25.4% |

The res_high_po ladder and bias resistor take three quarters of the area. The kit's res_xhigh_po has
about six times the sheet resistance and would shrink the field about six times, with the MIM units
then setting the area. That change belongs to a later sizing. `signoff run signoff/stbyrail.toml`
finds no error in Magic's full rules or the kit's KLayout deck, and LVS matches 235 devices and the
four ports.

## The bench

`rail` (`blocks/stbyrail/cace/templates/tb_rail.sch`, netlisted to `blocks/stbyrail/benches/rail.sp`)
loads the rail with two extracted cells, one in each state, each with its whole current (VDD, BL and
BLB) mirrored 32,767 times, so that the bank of 65,536 cells has both current and capacitance. It runs
100 us active, a standby and 300 us active again. A first run of 90 us in active mode reads the
bank's current, and the standby and the cap on the time step follow it: 100 ms and 2 us up to 1 uA and
0.5 uA, and inversely less above, to at least 10 ms and 0.1 us (at tt, 125 C, 1.62 V: 15.4 ms and
0.154 us). The entry into the band takes up to 47 ms at -40 C and about 1 ms at 125 C. The integration
is trapezoidal, which adds no damping of its own. Gear with a 2 us cap damps the header's bursts of
under 1 us at 125 C and can settle on an unstable operating point, so that a rail oscillating far above
its band reads as flat. With a 1 ms cap Newton puts both load cells on their metastable point at the
entry into the band, which the mirror then multiplies into a bank crowbar current. The deck's
`step_scale` multiplies the cap, so that a run can halve it: at tt, 125 C with VDD at 1.62 V and 1.98
V and at ss and fs, 125 C, 1.62 V, half the cap gave the same `band_mv` to 0.001 mV (signoff sim with
`--at step_scale=0.5`, extracted rail).

| figure | definition |
|---|---|
| `band_mv` | the least distance inside the band from the floor (0.430 V) to Vret plus the same distance (0.530 V); the floor side over the whole run, the upper side over the second half of the time from the first entry into the band to the end of standby |
| `error_mv` | the largest distance from Vret over that same second half |
| `standby_ratio` | the current from VDD at the end of standby over the bank's current at VDD just before standby |
| `draw_na` | the current from VDD at the end of standby less the bank's current then |
| `entry_ms` | the time from `STBY` rising to the first entry into the band |
| `return_us` | the time from `STBY` falling until the rail reaches 90% of VDD |
| `vrail_mv` | the rail at the end of standby |
| `step_us` | the cap on the time step |
| `standby_ms` | the standby's length |

The rail enters the band at its upper edge, so a band or error taken from the very entry would read
0 mV and 50 mV by construction. We take both over the settled half instead. At 125 C the header's
drop keeps the rail about 90 mV below VDD in active mode, so the return is judged at 90% of VDD.

## Figures

`signoff run signoff/stbyrail.toml` on the extracted rail, at the commit of this note, on 2 cores in
about 8 minutes (the five corners with their resistor and capacitor corners, 1.8 V, 27 C):

| corner | band_mv | error_mv | standby_ratio | draw_na | entry_ms | return_us |
|---|---|---|---|---|---|---|
| tt | 49.66 | 0.34 | 0.221 | 23.40 | 20.55 | 10.07 |
| ss | 37.70 | 12.30 | 0.148 | 21.05 | 31.25 | 9.96 |
| ff | 37.99 | 12.01 | 0.340 | 28.23 | 11.15 | 8.51 |
| sf | 45.85 | 4.15 | 0.355 | 30.17 | 6.70 | 11.58 |
| fs | 47.91 | 2.09 | 0.247 | 27.28 | 19.13 | 8.50 |

Over the 20 mismatch samples at tt (seed 1, rows `rail_band_mismatch` and `rail_offset`) the band is
41.3 mV or more in every sample, and the rail lies between 465.4 and 493.5 mV at the mean less and plus
3 sigma (3 sigma 14.0 mV). The worst error over the corners and the 3-sigma offset add to 26.3 mV,
inside the 30 mV rail-error allowance. The draw stays far under the budget of 98.3 nA, but at ff, sf and
fs it passes the design target of 25 nA, by the larger reference branch and the adaptive tail (pending
`ligret:rail-draw`). `ligret rail stbyrail --vret check` makes the allowance check on the own engine
and the schematic, whose corners keep resistors and capacitors typical (pending `ligret:rail`).

The temperature and supply crossings at tt in the same sign-off (`rail_band_crossings`, binding, and
`standby_ratio_crossings`, stretch):

| temperature, VDD | band_mv | error_mv | standby_ratio | draw_na | step_us | standby_ms |
|---|---|---|---|---|---|---|
| -40 C, 1.62 V | 49.66 | 0.34 | 0.512 | 18.73 | 2 | 100 |
| -40 C, 1.98 V | 43.93 | 6.07 | 0.049 | 19.45 | 2 | 100 |
| 125 C, 1.62 V | 17.34 | 32.66 | 0.875 | 873.8 | 0.154 | 15.4 |
| 125 C, 1.98 V | 24.32 | 25.68 | 0.763 | 878.8 | 0.134 | 13.4 |

The rail sags as it warms, by 22 to 36 mV from 27 C to 125 C, but stays in its band. At ss `ref` is
136.1 mV at 27 C, 1.8 V and 130.0 mV at 125 C, 1.62 V, a fall that the ladder multiplies by 3.5, and
`fb` lies 0.9 and 4.6 mV under `ref` there, as the driver's gate rises from 0.34 to 0.63 V (the rail
bench's deck from signoff's folder with measures of the three nets added, run alone with ngspice). At
125 C the rail's own draw rises to 0.6 to 1.9 uA against a bank of
3.4 to 10.6 uA, mostly the adaptive tail, its sense branch and the driver's diode.

Each process at 125 C with VDD at 1.62 V and 1.98 V, and at 1.8 V from 27 C to 100 C, from
`signoff sim signoff/stbyrail.toml rail --corner C --samples 0 --at temp=T --at vdd=V` on the extracted
rail at the commit of this note (one run each; in every run `error_mv`, the largest distance from Vret
over the settled half, equals the distance at the end of standby within 0.005 mV):

| corner | 125 C, 1.62 V | 125 C, 1.98 V | 27 C | 50 C | 70 C | 85 C | 100 C |
|---|---|---|---|---|---|---|---|
| tt | 17.34 | 24.32 | 49.66 | 47.05 | 44.70 | 42.58 | 39.06 |
| ss | 2.06 | 9.04 | 37.70 | 34.84 | 31.95 | 29.34 | 25.21 |
| ff | 32.65 | 39.64 | 37.99 | 40.11 | 41.85 | 43.48 | 46.48 |
| sf | 10.96 | 18.07 | 45.85 | 43.48 | 41.37 | 39.25 | 35.35 |
| fs | 18.45 | 25.51 | 47.91 | 49.22 | 46.84 | 44.81 | 41.38 |

(`band_mv` in mV; the columns from 27 C on are at 1.8 V.) The least, 2.06 mV at ss, 125 C, 1.62 V,
leaves the rail 2 mV above the floor. With the 20 mismatch samples of the rows there (`--samples 20`,
run once), 6 samples settle below the floor, the worst 6.57 mV under it (pending
`ligret:rail-hot-margin`).

## Crossings

`make rail-crossings` runs the rail bench once on the extracted rail at each process crossing of
`blocks/stbyrail/crossings.toml`, outside CI. Slow and cold is ss and sf at -40 C, fast and hot is ff
and fs at 125 C, both at 1.62 V, and the resistor corners run against the transistor corners at 27 C
and 1.8 V.

| corner | process, res and cap | temperature, VDD | band_mv | error_mv | standby_ratio | draw_na |
|---|---|---|---|---|---|---|
| ss_cold | ss, high | -40 C, 1.62 V | 38.40 | 11.60 | 0.393 | 17.86 |
| sf_cold | sf, high | -40 C, 1.62 V | 49.06 | 0.94 | 0.456 | 16.65 |
| ff_hot | ff, low | 125 C, 1.62 V | 32.65 | 17.35 | 0.802 | 1440.0 |
| fs_hot | fs, low | 125 C, 1.62 V | 18.45 | 31.55 | 0.825 | 1915.3 |
| ff_rc_high | ff, high | 27 C, 1.8 V | 45.16 | 4.84 | 0.301 | 22.04 |
| ss_rc_low | ss, low | 27 C, 1.8 V | 44.73 | 5.27 | 0.189 | 28.20 |

The rail stays in its band at every crossing. The target exits 1, because at ff_hot and fs_hot the
rail's own draw of 1.4 and 1.9 uA misses the `rail_draw` row that this configuration carries from the
five corners at 27 C. The bank there leaks 7.8 and 10.5 uA, and the standby ratio stays under 0.83
(pending `ligret:rail-draw`). At fs_hot the rail's error of 31.6 mV also passes the 20 mV of the
stretch row `rail_error`, which the five corners hold at 27 C.

## The array as the load

`blocks/stbyrail/benches/run_rail_array.sh` runs the rail once with the extracted 16x16 array as its
load, its VDD pin and 32 bit lines on the rail and its whole current mirrored 255 more times, against
the rail bench's bank of two mirrored cells, at tt, 27 C, 1.8 V with a 30 ms standby, outside CI
(design review R21). `make_rail_array.py` writes both decks into the run folder, and the array holds a
checkerboard. The two loads agree at 1 us before the end of standby, within the 5 mV and 10% that
would make a finding.

| at 30.099 ms | two cells | array | array less cells |
|---|---|---|---|
| rail (mV) | 479.669 | 479.662 | -0.007 |
| drawn from VDD (nA) | 34.60 | 34.57 | -0.02 (-0.07%) |
| bank (nA) | 11.20 | 11.19 | -0.01 (-0.1%) |
| rail's own draw (nA) | 23.40 | 23.38 | -0.01 |
| entry into the band (ms after `STBY`) | 20.55 | 18.97 | -1.58 (-7.7%) |
| cells that kept their state | 2 of 2 | 256 of 256 | |

The run is `RAIL_NETLIST=build/signoff/stbyrail/netlists/stbyrail.spice
RUN=runs/rail-array-load-tt-extracted-3 CORES=2,3 blocks/stbyrail/benches/run_rail_array.sh`, on
signoff's extraction of the rail at the commit of this note; the array's deck took 345 s on one core.
The bit lines carry 65% of the array's current. The array enters the band 1.6 ms sooner, which no row
judges.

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
and a step of 30 nA at tt and 27 C already sets the loop ringing without end. The integration is
trapezoidal with the time step capped at 0.1 us, as in the rail bench at its heaviest bank.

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

`signoff sim signoff/stbyrail.toml step --corner C --samples 0 --at temp=T --at vdd=1.8` on the
extracted rail at the commit of this note, and the sign-off's two stretch rows (fs, 125 C from the
sign-off's own run):

| corner, temperature | step_na | bank_na | vstep_mv | dip_mv | overshoot_mv | settle_us |
|---|---|---|---|---|---|---|
| tt, -40 C | 20 | 0.19 | 483.25 | 2.12 | no figure | no figure |
| tt, 27 C | 20 | 11.2 | 479.66 | 1.59 | no figure | no figure |
| ss, 27 C | 20 | 5.1 | 467.70 | 2.06 | no figure | no figure |
| ff, 27 C | 20 | 26.8 | 492.01 | 1.06 | 4.16 | 673 |
| sf, 27 C | 29 | 58.6 | 475.86 | 0.96 | 4.02 | 625 |
| fs, 27 C | 20 | 11.6 | 482.08 | 1.53 | 3.03 | 879 |
| fs, 125 C | 5264 | 10529 | 452.05 | 4.58 | 0.00 | 75 |

The heavy load of 5.3 uA settles in 75 us with no overshoot. Every process at 125 C with VDD at 1.62 V
and 1.98 V settles too, in 65 to 99 us with at most 1.9 mV of overshoot, and at 1.8 V from 50 C to
100 C in 75 to 917 us with 1.9 to 6.5 mV (30 runs of the same command). At the light loads the rail
does not ring, but after the dip it drifts back by 1 to 6.5 mV over a millisecond or more while the
filtered tail settles, so at -40 C and at tt and ss, 27 C it never stays inside the 1 mV window during
the 2 ms hold and the bench gives no figure, and at ff, sf and fs the drift counts as an overshoot of 3.0
to 4.2 mV (pending `ligret:rail-stability`). On the schematic the rail at tt and 27 C does not settle in the
first half of the hold either, so the engines' comparison in `tests/test_stbyrail_step.py` runs at fs,
125 C, and its cases at tt, 27 C are expected failures. Without any step the rail stays within 10 uV
over the hold at tt and 27 C, so a run without a step fails for want of a settling time, as its case
asks.

A power-up with `STBY` tied to VDD, VDD ramped in 1 us and in 1 ms and 6 ms run after the ramp, with
the bench's deck edited outside the repository (trapezoidal, 0.1 us cap): at tt, ss and fs, 125 C,
1.62 V and tt, ff and sf, 125 C, 1.98 V the rail over the last 2 ms lies within 1 mV, between 433.0 mV
(ss) and 468.1 mV (ff).

## Faults

Both ladder faults (`tests/faults/ladder_upper_halved.patch` and `ladder_lower_halved.patch`) change
`params.tcl`, rebuild the netlist and the layout, and fail `rail_band` through its figure on the
extracted rail in the sign-off above (-128.5 mV at ss and -311.0 mV at ff).

## Not done yet

- A compensation that settles within 1 mV at the light loads, and a phase margin measured inside the
  block (pending `ligret:rail-stability`).
- More room above the floor at ss, 125 C, where mismatch takes the rail below it (pending
  `ligret:rail-hot-margin`).
- The rail's draw under 25 nA at every corner, and its draw at 125 C (pending `ligret:rail-draw`).
- A smaller resistor field on res_xhigh_po.
- The trimmed rail (next release).
