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
- **Amplifier and header.** A pfet pair (32 by 16 um each) with an nfet mirror (16 by 4 um) drives a
  small nfet, which sinks the current of a diode-connected pfet. The two header fingers mirror that
  diode. With `STBY` low an nfet pulls the header's gate to VSS. The pair and the mirror are large for
  the offset (3 sigma 12.9 mV at the rail over 20 samples).
- **Compensation.** The header is a current source, so the rail is an integrator whose gain grows with
  the bank's current, from 0.2 nA at -40 C to about 10 uA at 125 C, while the amplifier's output is a
  second slow pole at its few nA. Two MIM units of 30 by 30 um (3.6 pF) from the rail to `a`, the
  mirror's diode side, split the poles. A pfet of 0.84 by 8 um on the header's gate copies the header's
  current divided by 38 into a diode. Eight res_high_po segments and four MIM units of 30 by 30 um
  filter it, and a mirror adds twice the filtered copy, the header's current divided by 19, to the
  amplifier's fixed tail, so the amplifier's bias follows the load. The filter stops a fast positive
  loop through the tail. It also remembers the fully-on header of active mode, which speeds the
  amplifier at the entry into standby, where the bank at 125 C discharges the rail at 20 to 25 mV/us.

  We also tried, on the schematic, a standby nfet_01v8_lvt source follower in place of the header, with
  3 pF on its gate, a preset of that gate in active mode and a bleeder at the entry. It held the band at
  every condition we ran and settled every step within 1 mV, but drew 23 to 32 nA at 27 C and 104 to
  113 nA at fs, 125 C, and needed a ladder of 33 and 13 segments and a dozen more devices, so we kept the
  header. Capacitors from the rail to `o` (wrong sign) or to `h`, and an unfiltered adaptive tail, did
  not stop the oscillation at 125 C.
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
| amplifier | XPT pfet_01v8 tail; XPI1, XPI2 pfet_01v8 pair; XNL1, XNL2 nfet_01v8 mirror | 4 by 8; 32 by 16; 16 by 4 |
| driver and header | XNC nfet_01v8; XPD pfet_01v8 diode; XPH1, XPH2 pfet_01v8 fingers | 0.42 by 0.5; 0.42 by 8; 2 by 1 |
| standby control | XIP pfet_01v8, XIN nfet_01v8 inverter; XSW nfet_01v8 | 0.42 by 0.15; 1 by 0.15 |
| compensation | two MIM units from the rail to `a` | 30 by 30 |
| adaptive tail | XPA pfet_01v8 sense; XNA1, XNA2 nfet_01v8; XPA1, XPA2 pfet_01v8; 8 res_high_po segments; four MIM units | 0.84 by 8; 1 by 8; 1 by 8, 2 by 8; 30 by 30 |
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
66 to 64 segments.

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
| size | 140.17 by 1129.85 um |
| area | 158,400 um2 (signoff's `stbyrail.area_um2`) |
| resistor field | 136 strips over 140 pitches, about 117 by 1004 um |
| MIM above the field | 34,900 um2 |
| bank of 65,536 cells | 593,200 um2 (3.34 by 2.71 um a cell) |
| rail against the bank | 26.7% |

The res_high_po ladder and bias resistor take three quarters of the area. The kit's res_xhigh_po has
about six times the sheet resistance and would shrink the field about six times, with the MIM units
then setting the area. That change belongs to a later sizing. `signoff run signoff/stbyrail.toml`
finds no error in Magic's full rules or the kit's KLayout deck, and LVS matches 235 devices and the
four ports.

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

`signoff run signoff/stbyrail.toml` on the extracted rail, at the commit of this note, on 2 cores in
348 s (the five corners with their resistor and capacitor corners, 1.8 V, 27 C):

| corner | band_mv | error_mv | standby_ratio | draw_na | entry_ms | return_us |
|---|---|---|---|---|---|---|
| tt | 49.06 | 0.94 | 0.222 | 23.49 | 20.55 | 9.53 |
| ss | 36.97 | 13.03 | 0.149 | 21.19 | 31.24 | 9.74 |
| ff | 38.35 | 11.65 | 0.340 | 28.17 | 11.15 | 9.07 |
| sf | 46.93 | 3.07 | 0.352 | 29.33 | 6.68 | 10.51 |
| fs | 49.93 | 0.07 | 0.249 | 27.63 | 19.12 | 7.97 |

Over the 20 mismatch samples at tt (seed 1, rows `rail_band_mismatch` and `rail_offset`) the band is
42.7 mV or more in every sample, and the rail lies between 466.5 and 492.3 mV at the mean less and plus
3 sigma (3 sigma 12.9 mV). The worst error over the corners and the 3-sigma offset add to 25.9 mV,
inside the 30 mV rail-error allowance. The draw stays far under the budget of 98.3 nA, but at ff, sf and
fs it passes the design target of 25 nA, by the larger reference branch and the adaptive tail (pending
`ligret:rail-draw`). `ligret rail stbyrail --vret check` makes the allowance check on the own engine
and the schematic, whose corners keep resistors and capacitors typical (pending `ligret:rail`).

The temperature and supply crossings at tt in the same sign-off (`rail_band_crossings`, binding, and
`standby_ratio_crossings`, stretch):

| temperature, VDD | band_mv | error_mv | standby_ratio | draw_na |
|---|---|---|---|---|
| -40 C, 1.62 V | 45.80 | 4.20 | 0.520 | 19.04 |
| -40 C, 1.98 V | 48.47 | 1.53 | 0.050 | 19.76 |
| 125 C, 1.62 V | 26.75 | 23.25 | 0.837 | 620.5 |
| 125 C, 1.98 V | 33.64 | 16.36 | 0.731 | 624.9 |

At 125 C the rail stays in its band. Before the compensation of this note the loop went into a
relaxation oscillation there, with a period of 77 to 87 us between about 0.2 V and 1.5 V (band -1036 mV
on the schematic). At 125 C the rail's own draw rises to some 0.6 uA against a bank of 4.8 uA, mostly
the adaptive tail and its sense branch.

## Crossings

`make rail-crossings` runs the rail bench once on the extracted rail at each process crossing of
`blocks/stbyrail/crossings.toml`, outside CI. Slow and cold is ss and sf at -40 C, fast and hot is ff
and fs at 125 C, both at 1.62 V, and the resistor corners run against the transistor corners at 27 C
and 1.8 V. Each run takes 10 to 35 s on one core.

| corner | process, res and cap | temperature, VDD | band_mv | error_mv | standby_ratio | draw_na |
|---|---|---|---|---|---|---|
| ss_cold | ss, high | -40 C, 1.62 V | 33.09 | 16.91 | 0.408 | 18.53 |
| sf_cold | sf, high | -40 C, 1.62 V | 46.03 | 3.97 | 0.460 | 16.81 |
| ff_hot | ff, low | 125 C, 1.62 V | 43.61 | 6.39 | 0.766 | 993.5 |
| fs_hot | fs, low | 125 C, 1.62 V | 31.52 | 18.48 | 0.785 | 1268.8 |
| ff_rc_high | ff, high | 27 C, 1.8 V | 45.44 | 4.56 | 0.301 | 21.99 |
| ss_rc_low | ss, low | 27 C, 1.8 V | 43.90 | 6.10 | 0.190 | 28.34 |

The rail stays in its band at every crossing. The target exits 1, because at ff_hot and fs_hot the
rail's own draw of 1.0 and 1.3 uA misses the `rail_draw` row that this configuration carries from the
five corners at 27 C. The bank there leaks 7.9 and 10.6 uA, and the standby ratio stays under 0.8
(pending `ligret:rail-draw`). On the schematic, before the compensation, the two hot crossings left
the band by about 1 V.

## The array as the load

`blocks/stbyrail/benches/run_rail_array.sh` runs the rail once with the extracted 16x16 array as its
load, its VDD pin and 32 bit lines on the rail and its whole current mirrored 255 more times, against
the rail bench's bank of two mirrored cells, at tt, 27 C, 1.8 V with a 30 ms standby, outside CI
(design review R21). `make_rail_array.py` writes both decks into the run folder, and the array holds a
checkerboard. The two loads agree at 1 us before the end of standby, within the 5 mV and 10% that
would make a finding.

| at 30.099 ms | two cells | array | array less cells |
|---|---|---|---|
| rail (mV) | 479.069 | 479.072 | +0.003 |
| drawn from VDD (nA) | 34.69 | 34.59 | -0.10 (-0.3%) |
| bank (nA) | 11.20 | 11.11 | -0.09 (-0.8%) |
| rail's own draw (nA) | 23.49 | 23.48 | -0.02 |
| entry into the band (ms after `STBY`) | 20.55 | 19.11 | -1.43 (-7.0%) |
| cells that kept their state | 2 of 2 | 256 of 256 | |

The run is `RAIL_NETLIST=build/signoff/stbyrail/netlists/stbyrail.spice
RUN=runs/rail-array-load-tt-extracted blocks/stbyrail/benches/run_rail_array.sh`, on signoff's
extraction of the rail at the commit of this note; the array's deck took 299 s on one core. The bit
lines carry 66% of the array's current. The array enters the band 1.4 ms sooner, which no row judges.
The same run on the schematic of the earlier sizing gave +0.005 mV and -0.2%.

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

`signoff sim signoff/stbyrail.toml step --corner C --samples 0 --at temp=T --at vdd=1.8` on the
extracted rail at the commit of this note, and the sign-off's two stretch rows:

| corner, temperature | step_na | bank_na | vstep_mv | dip_mv | overshoot_mv | settle_us |
|---|---|---|---|---|---|---|
| tt, -40 C | 20 | 0.18 | 478.71 | 2.17 | no figure | no figure |
| tt, 27 C | 20 | 11.2 | 479.06 | 1.66 | no figure | no figure |
| ss, 27 C | 20 | 5.1 | 466.97 | 2.16 | no figure | no figure |
| ff, 27 C | 20 | 26.8 | 491.73 | 1.22 | 3.74 | 663 |
| sf, 27 C | 29 | 58.6 | 476.93 | 1.07 | 4.21 | 656 |
| fs, 27 C | 20 | 11.6 | 480.07 | 1.55 | 2.69 | 833 |
| fs, 125 C | 5289 | 10578 | 464.96 | 2.84 | 0.00 | 735 |

The loop no longer rings, and the heavy load of 5.3 uA steps settle in 735 us with no overshoot, where
the earlier sizing gave no figure at all. At the light loads the rail does not ring either, but after
the dip it drifts back by 1 to 4 mV over a millisecond or more while the filtered tail settles, so at
tt and ss it never stays inside the 1 mV window during the 2 ms hold and the bench gives no figure, and
at ff, sf and fs the drift counts as an overshoot of 2.7 to 4.2 mV. On the schematic the step at tt and
27 C settles, and the engines' comparison in `tests/test_stbyrail_step.py` runs there. Without any
step the rail now stays within 10 uV over the hold at tt and 27 C, so a run without a step fails for
want of a settling time, as its case asks. A phase margin needs the loop broken inside the block, and
none is measured (pending `ligret:rail-stability`).

## Faults

Both ladder faults (`tests/faults/ladder_upper_halved.patch` and `ladder_lower_halved.patch`) change
`params.tcl`, rebuild the netlist and the layout, and fail `rail_band` through its figure on the
extracted rail in the sign-off above (-129.0 mV at ss and -310.6 mV at ff).

## Not done yet

- A compensation that settles within 1 mV at the light loads, and a phase margin (pending
  `ligret:rail-stability`).
- The rail's draw under 25 nA at every corner, and its draw at 125 C (pending `ligret:rail-draw`).
- A smaller resistor field on res_xhigh_po.
- The trimmed rail (next release).
