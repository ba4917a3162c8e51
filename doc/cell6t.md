# cell6t design note

`cell6t` is a 6T bitcell in `nfet_01v8` and `pfet_01v8` with ordinary logic rules. We sized it for
retention at low supply first and then checked read stability, write margin and leakage at every corner.
All six devices have a channel length of 0.30 um.

## Sizes

| device | role | W (um) | L (um) |
|---|---|---|---|
| XPD0, XPD1 | pull-down | 0.84 | 0.30 |
| XPG0, XPG1 | access | 0.42 | 0.30 |
| XPU0, XPU1 | pull-up | 0.42 | 0.30 |

The cell ratio (W/L of the pull-down over W/L of the access device) is 2.0 and the pull-up ratio is 1.0.

## Why these sizes

The plan's probe found fs to bind retention in a cell of minimum devices. We traced it with single-device
operating points at 0.3 V (ngspice on the kit's corner models, no mismatch). At fs a 0.42/0.15 pull-up that
is off leaks 98 pA, more than the 38 pA a 0.84/0.30 pull-down carries with 0.3 V on its gate, so neither
state holds at 0.3 V. A 0.30 um pull-up leaks 0.44 pA in the same bias. A longer pull-up also weakens it
against the access device, which helps the write margin, so we lengthened every device to 0.30 um.

We compared pull-ups on the schematic with `signoff sim ... drv --schematic --samples 40` per corner and
`snm`, `wm` and `leak` at every corner, from one candidate netlist each.

| pull-up W/L (um) | DRV mean + 3 sigma, worst corner | static DRV mean + 3 sigma, worst corner | read SNM, sf | write margin, fs |
|---|---|---|---|---|
| 0.42/0.30 (chosen) | 0.214 V at sf | 0.294 V at sf | 0.325 V | 0.634 V |
| 0.42/0.25 | 0.241 V at fs | 0.247 V at sf | 0.330 V | 0.609 V |

A cell with the narrowed pull-down of the planted fault (cell ratio 1) keeps 0.193 V read SNM at sf on
the schematic and 0.204 V after extraction, so the 0.25 V guard row catches it.

## Layout

`layout/cell6t.tcl` draws every layer from `params.tcl` in Magic. Each half is a diffusion column with the
access device at the bottom and the pull-down above it. The pull-up gates are vertical poly spines from the
pull-down gates through one p-diffusion strip. The cell holds its own n-well tap (to VDD) and substrate tap
(to VSS).

| port | layer | place |
|---|---|---|
| BL | met2 | vertical, x 0.815 to 1.075 um, full height |
| BLB | met2 | vertical, x 2.265 to 2.525 um, full height |
| WL | met1 | horizontal strap over the poly word line, y 0.375 to 0.605 um |
| VDD | met1 | rail on the top edge |
| VSS | met1 | rail across the middle of the cell |

Q and QB are labelled, so the extracted netlist keeps the schematic's names for the benches' probes. The
pitch is 3.34 um by 2.71 um (9.05 um2). The bit-line contacts sit on the bottom edge and are shared with the
mirrored row below. signoff's `cell6t.area_um2` is the bounding box, 9.8864 um2, which includes 0.25 um of
implant below the pitch.

Mirrored 2x2 and 3x3 arrays of the cell were clean in Magic's full rules and in the kit's KLayout deck
(scratch scripts, not committed). The 3x3 run found an nitride-cut spacing error across the bit-line edge that
the 2x2 could not show, and the layout was changed to clear it. The array block will carry its own check.

## Results

All figures are after extraction (Magic, capacitance only), from `signoff run signoff/cell6t.toml` on the
commit that added this note's benches (7305fd5), run by `.ci/run` on a clean clone pinned to 2 cores. The
whole sign-off took 127 s there.

| row | limit | figure | worst corner |
|---|---|---|---|
| DRV, mean + 3 sigma of 40 samples | at most 0.50 V | 0.206 V | ss |
| DRV stretch | at most 0.35 V | 0.206 V | ss |
| read SNM | at least 0.120 V | 0.325 V | sf |
| read SNM guard | at least 0.25 V | 0.325 V | sf |
| write margin | at least 0.35 V | 0.634 V | fs |
| leakage, tt | at most 100 pA | 2.40 pA | tt |
| area | at most 12 um2 | 9.89 um2 | |
| leakage ratio at Vret (stretch) | at least 5 | not measured, Vret does not exist yet | |

| corner | read SNM (V) | hold SNM (V) | write margin (V) |
|---|---|---|---|
| tt | 0.377 | 0.696 | 0.737 |
| ss | 0.399 | 0.707 | 0.698 |
| ff | 0.356 | 0.686 | 0.773 |
| sf | 0.325 | 0.640 | 0.841 |
| fs | 0.424 | 0.738 | 0.634 |

The DRV of each of the 40 samples per corner, from the same run, in volts.

| corner | DRV mean | sigma | mean + 3 sigma | largest | static DRV mean | static mean + 3 sigma | samples with a state at 0.05 V | transients per sample |
|---|---|---|---|---|---|---|---|---|
| tt | 0.106 | 0.031 | 0.199 | 0.162 | 0.106 | 0.140 | 5 | 19.8 |
| ss | 0.102 | 0.035 | 0.206 | 0.198 | 0.113 | 0.149 | 4 | 20.4 |
| ff | 0.103 | 0.023 | 0.174 | 0.131 | 0.100 | 0.133 | 6 | 19.9 |
| sf | 0.060 | 0.016 | 0.109 | 0.126 | 0.235 | 0.280 | 4 | 23.1 |
| fs | 0.103 | 0.027 | 0.185 | 0.167 | 0.109 | 0.155 | 4 | 20.0 |

Leakage at tt is 2.40 pA with the bit lines at 1.8 V and 2.17 pA with them at 0 V, equal in both states.

## Benches

One xschem testbench per measurement under `cace/templates/` is netlisted into `benches/` by `make decks`.

- `snm` forces one storage node through 1 mOhm and sweeps it, which breaks the loop there, and writes the
  four curves. `python3 -m ligret.post snm` finds the largest square in each lobe by rotated axes.
- `wm` lowers BL with Q at 1 and takes the BL voltage where Q and QB cross. Transient writes 20 mV either
  side must flip and hold the cell, or the bench prints no figure.
- `leak` sums the currents into VDD, BL and BLB for each stored state.
- `drv` searches each state's static DRV by DC bisection, confirms it with transients at the static value
  and 20 mV either side, and bisects by transient where those disagree.

Things we learned while building them:

- signoff runs decks under ngspice's HSPICE behaviour, where each DC point starts afresh, so a DC sweep
  cannot carry a written state. The benches choose the state by a nodeset, and the drv and leak decks
  change it with one `alterparam` and `reset`. signoff keeps a run's mismatch across that reset. Two
  `signoff sim` runs of the same fs sample gave the same DRV, 0.125 V (schematic).
- Below its DRV the cell at fs and sf settles to one solution with a split of a few mV, whose sign means
  nothing. The static search therefore counts a state as held only where it splits by more than half the
  supply.
- With a 1 us maximum step the supply ramps took one or two steps, and the cell seemed to flip on the way
  back up. The decks cut both ramps into 50 ns pieces, whose corners are breakpoints. At tt this moved the
  DRV mean + 3 sigma from 0.456 V to 0.186 V (schematic, 40 samples).
- The transient DRV still moves with the maximum step. Below the static DRV the stored 1 node lags above
  the supply after the 1 us ramp down and decays over hundreds of microseconds, so at the end of the 1 ms
  interval the cell sits near its one solution with a split of a few mV. The read after the ramp up then
  goes either way. On two extracted samples (`signoff sim ... drv --samples 2`) the DRV was 0.131, 0.054 and
  0.107 V at tt and 0.108, 0.072 and 0.054 V at ss, for maximum steps of 1 us, 100 ns and 10 ns, against
  static DRVs of 0.122 and 0.117 V. On a cell with a 100 GOhm drain on Q it was 0.140, 0.135 and 0.176 V for
  1 us, 250 ns and 100 ns, against a static DRV of 0.194 V. The pytest case
  `test_drv_does_not_move_with_the_time_step` fails on this and is a listed miss. The static figure, whose
  worst corner gives 0.280 V mean + 3 sigma, also meets the 0.50 V limit.
- The favoured state of a sample reads back right at any supply when the cell falls to its one solution and
  returns to it on the way up. Such a state prints the search bottom, 0.05 V, in 4 to 6 of 40 samples per
  corner. The sample's DRV is the larger of the two states and is not affected.
- At sf the transient DRV lies 175 mV below the static one on average. There the lost state decays more
  slowly than the 1 ms interval, so the transient figure is optimistic at sf. The static figure, 0.280 V
  mean + 3 sigma, also meets the limit. `signoff/pending` lists this until the interval study exists.
