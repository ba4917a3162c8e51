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

The script takes its sizes from the file named by `CELL6T_PARAMS`, and from `params.tcl` when that is unset,
so `ligret size` draws each grid point from a `params.tcl` of its own. It ends with Magic's full DRC over the
cell and prints `cell6t: N DRC errors`, and `make layout` fails unless N is 0, since Magic exits 0 when its
script stops. The script keeps a long access device's gate contact clear of the word line and rounds the
middle of an odd multiple of 5 nm down to the grid. All 18 points of the default sweep drew with 0 Magic DRC
errors. In scratch runs (not committed) their mirrored 3x3 arrays were clean in Magic and in the kit's
KLayout deck, and netgen matched each against its sized netlist.

Mirrored 2x2 and 3x3 arrays of the cell were clean in Magic's full rules and in the kit's KLayout deck
(scratch scripts, not committed). The 3x3 run found an nitride-cut spacing error across the bit-line edge that
the 2x2 could not show, and the layout was changed to clear it. The array block will carry its own check.

## Results

All figures are after extraction (Magic, capacitance only). The rows at 27 C and 1.8 V come from
`signoff run signoff/cell6t.toml -j 3` at commit 7a33b9a, which took 84 s on this 8-core machine.

| row | limit | figure | worst corner |
|---|---|---|---|
| DRV, mean + 3 sigma of 40 samples | at most 0.50 V | 0.280 V | sf |
| DRV stretch | at most 0.35 V | 0.280 V | sf |
| read SNM | at least 0.120 V | 0.325 V | sf |
| read SNM guard | at least 0.25 V | 0.325 V | sf |
| write margin | at least 0.35 V | 0.634 V | fs |
| leakage, tt | at most 100 pA | 2.40 pA | tt |
| area | at most 12 um2 | 9.89 um2 | |
| leakage ratio at Vret (stretch) | at least 5 | 14.0 at Vret 0.480 V (`signoff sim signoff/cell6t.toml leak --corner tt`) | tt |

| corner | read SNM (V) | hold SNM (V) | write margin (V) |
|---|---|---|---|
| tt | 0.377 | 0.696 | 0.737 |
| ss | 0.399 | 0.707 | 0.698 |
| ff | 0.356 | 0.686 | 0.773 |
| sf | 0.325 | 0.640 | 0.841 |
| fs | 0.424 | 0.738 | 0.634 |

A state's DRV is the larger of its static and transient values, and a sample's DRV is the larger of its two
states. The table gives the 40 samples per corner of the same run, in volts. Sigma is the sample standard
deviation (divisor 39), which signoff's mean + 3 sigma also uses.

| corner | DRV mean | sigma | mean + 3 sigma | largest | static mean | static mean + 3 sigma | transient mean | transient mean + 3 sigma | samples with a state at 0.05 V | transients per sample |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.120 | 0.019 | 0.177 | 0.162 | 0.106 | 0.140 | 0.106 | 0.199 | 2 | 19.8 |
| ss | 0.122 | 0.024 | 0.193 | 0.198 | 0.113 | 0.149 | 0.102 | 0.206 | 2 | 20.4 |
| ff | 0.112 | 0.015 | 0.157 | 0.131 | 0.100 | 0.133 | 0.103 | 0.174 | 3 | 19.9 |
| sf | 0.235 | 0.015 | 0.280 | 0.270 | 0.235 | 0.280 | 0.060 | 0.109 | 4 | 23.1 |
| fs | 0.114 | 0.018 | 0.169 | 0.167 | 0.109 | 0.155 | 0.103 | 0.185 | 0 | 20.0 |

The static value sets the figure at sf, where a lost state decays more slowly than the 1 ms standby and the
transient DRV lies 175 mV below on average. Elsewhere the transient sets it in 11 to 19 samples of 40. The
DRV's mean + 3 sigma can lie below the transient column's, because the larger of two values spreads less.
Leakage at tt is 2.40 pA with the bit lines at 1.8 V and 2.17 pA with them at 0 V, equal in both states.

## Crossings

The specification's rows hold at 27 C and 1.8 V. We ran every bench on the extracted cell at the five
corners, at -40 C, 27 C and 125 C, and at 1.62 V and 1.8 V, with `signoff sim signoff/cell6t.toml BENCH
--at temp=-40,27,125 --at vdd=1.62,1.8 -j 3` and 40 samples for drv, at commit 7a33b9a.

| bench | worst crossing | figure | limit | verdict |
|---|---|---|---|---|
| snm | sf, 125 C, 1.62 V | read SNM 0.285 V | at least 0.120 V, guard at least 0.25 V | met at all 30 |
| wm | fs, 125 C, 1.62 V | 0.516 V | at least 0.35 V | met at all 30 |
| drv | fs, -40 C, 1.8 V | mean + 3 sigma 0.355 V | at most 0.50 V, stretch at most 0.35 V | met at all 20, stretch missed at 1 |
| leak | fs, 125 C, 1.8 V | 252 pA | at most 100 pA, stated at tt and 27 C | met at tt and 27 C, over 100 pA at 7 of 10 hot crossings |

DRV, mean + 3 sigma of 40 samples, in volts.

| corner | -40 C, 1.62 V | -40 C, 1.8 V | 27 C, 1.62 V | 27 C, 1.8 V | 125 C, 1.62 V | 125 C, 1.8 V |
|---|---|---|---|---|---|---|
| tt | 0.214 | 0.215 | 0.179 | 0.177 | 0.134 | 0.134 |
| ss | 0.241 | 0.241 | 0.170 | 0.193 | 0.138 | 0.139 |
| ff | 0.212 | 0.191 | 0.147 | 0.157 | 0.137 | 0.137 |
| sf | 0.347 | 0.347 | 0.280 | 0.280 | 0.206 | 0.206 |
| fs | 0.331 | 0.355 | 0.170 | 0.169 | 0.237 | 0.237 |

`signoff/cell6t.toml` keeps these crossings as rows of our own beside the specification's, with the same
limits. The read SNM, guard and write-margin rows run at -40 C and 125 C at both supplies. The DRV rows run
at 1.62 V only, which keeps the cell's sign-off inside its 10 minutes on 2 cores. With these rows
`signoff run signoff/cell6t.toml -j 2`, pinned to 2 cores, took 7 min 3 s and gave 0.347 V at sf, -40 C
as the worst DRV crossing. A stretch row prints the leakage at tt over the same crossings. What the
crossings show:

- Cold raises the static DRV. At sf and -40 C it is 0.347 V, 3 mV under the stretch row.
- At fs and -40 C the transient sets the figure in 25 to 29 samples of 40, while the static DRV stays at
  or below 0.126 V. There the transient result is not monotonic in the supply. Sample 2 at 1.62 V passed
  at 0.093 V, failed at 0.113 V, passed at 0.133 V, failed at 0.3375 V and passed from 0.342 V up. At
  0.3375 V the cell held through the 1 ms standby and flipped on the 1 us ramp back up. The bisection
  returns one of these boundaries, and the stretch miss at 1.8 V (0.355 V) rests on it. `signoff/pending`
  lists both.
- At -40 C the storage nodes have not settled after 1 ms, so many transients pass on stored charge down to
  the 0.05 V search bottom (all 40 samples at sf). The static value sets the figure there.
- At tt and -40 C signoff notes that a few operating points converged only through ngspice's transient
  fallback, because gmin is 1e-15 and the currents are fA. In sample 17 at 1.62 V both were static search
  steps at 0.167 V, next to a state's static DRV, so they can move it by one search step (4.5 mV).
- The schematic gives a higher cold DRV than the extracted cell (sf, -40 C, 1.8 V, 40 samples: 0.426 V
  against 0.347 V). Five schematic samples had static DRVs between 0.364 and 0.396 V there, and between
  0.288 and 0.315 V once rerun with the extracted source and drain areas and perimeters. So the junction
  geometry that only the extracted netlist carries explains most of the gap.
- Leakage at 125 C is 106 pA at tt and 1.8 V (99.98 pA at 1.62 V) and up to 252 pA at fs. The leakage row
  is stated at tt and 27 C, where the cell leaks 2.40 pA, so the hot figures gate nothing. The standby rail
  must still carry them.

## N-curve

The `ncurve` bench forces Q through 1 mOhm from 0 V to the supply in 1 mV steps, with WL, BL and BLB at
1.8 V and QB free, and writes the current that the source injects into Q. `python3 -m ligret.post ncurve`
finds the three zero crossings of that curve, the stable point with Q low (A), the metastable point (B) and
the stable point with Q high (C), and prints four figures.

| figure | definition | unit |
|---|---|---|
| `svnm_v` | B minus A | V |
| `sinm_ua` | largest current injected into Q between A and B | uA |
| `wtv_v` | C minus B | V |
| `wti_ua` | largest current drawn from Q between B and C, given as a positive magnitude | uA |

The current counts positive into Q, so the curve rises through A and C and falls through B. A current
within `NCURVE_ZERO_A` (`ligret/curves.py`) of zero counts as zero, so solver noise at a stable point adds
no crossing, and a sweep that ends inside that band has C at its end. The arithmetic fails on a curve with
other than three crossings or one that falls through zero first. No row of the specification is on these
figures, so they gate nothing. `signoff run` notes the bench as not run, since no row uses it, and
`signoff sim` runs it.

The table gives the extracted cell (Magic, capacitance only) at 27 C and 1.8 V. Each corner C came from
`signoff sim signoff/cell6t.toml ncurve --corner C -j 1 --out DIR`, with a scratch folder as DIR, on the
working tree at commit 8432252 with the N-curve bench that landed in commit 130af0a.

| corner | SVNM (V) | SINM (uA) | WTV (V) | WTI (uA) |
|---|---|---|---|---|
| tt | 0.621 | 188.4 | 0.980 | 15.25 |
| ss | 0.628 | 175.8 | 0.987 | 13.70 |
| ff | 0.615 | 199.9 | 0.974 | 16.87 |
| sf | 0.605 | 179.4 | 0.983 | 11.47 |
| fs | 0.644 | 191.2 | 0.970 | 19.22 |

- In the same runs A lies between 0.185 V (ss) and 0.212 V (ff), where the low node rests with the word
  line on, and C lies at the supply. SVNM is therefore measured from the read-disturbed level, not from 0 V.
- At sf the schematic gives the same four figures to six digits (`signoff sim signoff/cell6t.toml ncurve
  --corner sf --schematic`, same tree). Its curve differs from the extracted one by at most 0.55 nA, since
  the extraction adds capacitance and junction geometry, which barely touch a DC curve.
- On the same tree `ligret bench cell6t ncurve` gave these figures to six digits on the schematic through
  CACE and through the own engine, at all five corners.
- `tests/test_ncurve.py` holds the schematic cell at Q low at tt and injects a current step into Q for
  200 ns. At 0.9 times SINM the cell keeps its state, and at 1.1 times SINM it flips.

## Hold SNM against supply

The `hold` bench writes the hold butterfly of one sample at every supply from 50 mV to 800 mV in 10 mV
steps, in one ngspice run. The word line is at 0 V, both bit lines are at the supply, and the loop is broken
at both storage nodes as in `snm`. The supply and the bit lines change by `alter` without a reset, so all
76 pairs of curves come from one mismatch draw. The sweep step is the supply over 200.
`ligret.curves.read_hold` gives the two lobes of each supply. Lobe a is the hold SNM of state q0 and lobe b
that of state q1. `python3 -m ligret.post hold` prints three figures that check a run.

| figure | definition | unit |
|---|---|---|
| `hold_points` | supplies read | |
| `hold_both_lobes_v` | lowest supply from which both lobes exist at every higher supply | V |
| `hold_snm_top_v` | hold SNM at the highest supply, 800 mV | V |

No row uses them, so `signoff run` notes the bench as not run.

- A state is lost where its stable point is missing or splits the storage nodes by no more than half the
  supply, the DRV's rule. A lobe under 1 mV (`NOISE_LOBE_V`) counts as missing. A sample that has lost
  either state gets 0 V for both lobes, since a cell with one state has no noise margin to measure.
- Near the DRV the curves also part by more than 1 mV beyond each stable point, toward the corners of the
  sweep (2.2 mV at fs, sample 1, 100 mV, where lobe b is 1.1 mV). So lobe b is the first run below zero and
  lobe a the last run above it, not the outer runs as at read bias.
- p(v) of a state is the larger of two numbers. One is the one-sided 95% upper confidence bound on
  P(hold SNM < 0) of a Gaussian fitted over the samples, the exact normal tolerance bound through the
  noncentral t (`ligret/stats.py`). The other is the counted fraction of samples at 0 V. The count keeps a
  lost state a failure however it bends the fit, so a supply where one of 40 samples has lost a state has
  p(v) of at least 1/40. Such a sample counts in both states, which can double p(v) only where it is far
  above the target.
- The bistability of a sample need not be monotonic in the supply. At sf, sample 2 of seed 1, the curves
  have two lobes from 200 to 220 mV, one at 230 and 240 mV, and two again from 250 mV. From 200 to 220 mV
  the q1 stable point splits the nodes by only 27 mV (an operating point from a nodeset), so the split rule
  counts q1 as lost there and `hold_both_lobes_v` is 0.25 V.

The runs below are on the schematic at 27 C, on the working tree at commit 558dcd7, uncommitted.

- `ligret bench cell6t hold --corner sf --mc 2` gave the same figures through CACE 2.13.0 and the own
  engine (`hold_both_lobes_v` 0.23 and 0.25 V, `hold_snm_top_v` 0.2715 and 0.2609 V). `read_hold` gave the
  same lobes to the last digit at all 76 supplies of both samples.
- One sample took 5.5 to 8.1 s wall on one core over 7 runs of the own engine's deck. A sweep step of the
  supply over 100 took 2.9 to 4.5 s and moved no lobe below 450 mV by more than 0.7 mV in four samples at
  sf, fs and tt. Over 50 it took 1.4 to 1.8 s and moved them by up to 2.4 mV. At 5.5 s a sample, the 400
  samples of the floor's ten corners take about 18 min on 2 cores.
- With 40 samples of seed 1 at sf and at fs (`ligret bench cell6t hold --corner C --mc 40 --engine own`),
  p(v) met the target from 400 mV at sf (5.1e-9, against 3.2e-8 at 390 mV) and from 260 mV at fs. At sf
  lobe a kept a sample sigma of 12.5 mV from 340 to 420 mV while its mean rose by about 0.5 mV per mV, so
  the floor there lies 90 mV above the highest `hold_both_lobes_v` of the 40 samples, 0.31 V.

## The sizing sweep

`ligret size cell6t` at its defaults (18 points, all five corners, schematic, CACE 2.13.0) ran from
`make performance` on 2026-12-24 on the working tree that became commit cc92b0c, in
`runs/size-cell6t-r1.5-2.5x3-w0.42-1.26x3-p0.5-1x2-l0.3-tt+ss+ff+sf+fs-cace/`. Twelve points exceed the
12 um2 area row, because a narrow pull-down lengthens the access device and a pull-up ratio of 0.5 lengthens
the pull-up, and both stretch the pitch. Six points meet every cell row at every corner, and the present
sizes (point 10) are the smallest of them. The table sets point 10 against its neighbours on each axis, with
each figure at its worst corner (read and hold SNM at sf, write margin at fs, SINM at ss, leakage at tt).

| point | ratio | wpd (um) | pull-up | access W/L (um) | pull-up W/L (um) | read SNM (V) | hold SNM (V) | write margin (V) | SINM (uA) | leakage tt (pA) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 10, present | 2.0 | 0.84 | 1.0 | 0.42/0.30 | 0.42/0.30 | 0.325 | 0.640 | 0.634 | 175.8 | 2.44 | 9.89 |
| 4 | 1.5 | 0.84 | 1.0 | 0.56/0.30 | 0.56/0.30 | 0.288 | 0.644 | 0.680 | 169.2 | 1.21 | 10.35 |
| 16 | 2.5 | 0.84 | 1.0 | 0.42/0.375 | 0.42/0.375 | 0.353 | 0.630 | 0.623 | 178.0 | 1.56 | 10.57 |
| 9 | 2.0 | 0.84 | 0.5 | 0.42/0.30 | 0.42/0.60 | 0.304 | 0.611 | 0.729 | 169.9 | 0.94 | 11.66 |
| 8 | 2.0 | 0.42 | 1.0 | 0.42/0.60 | 0.42/0.60 | infeasible | | | | | 12.00 |
| 12 | 2.0 | 1.26 | 1.0 | 0.63/0.30 | 0.63/0.30 | infeasible | | | | | 13.21 |

- We keep point 10. It has the smallest area and the second-largest read SNM, and its write margin at fs
  stays 0.28 V above the 0.35 V row.
- Point 16 buys 28 mV of read SNM for 0.69 um2. Point 9 writes more easily and leaks less, but it loses
  21 mV of read SNM and costs 1.78 um2.
- The present cell leaks most of the six (2.44 pA at tt against 0.94 to 1.56 pA), although its devices are
  not the widest. Each of the other five has a pull-up other than 0.42 um by 0.30 um, longer or wider
  (point 4's is 0.56 um wide and still leaks less), which points at the kit's pfet model at that size. We did
  not measure the devices apart. At 2.44 pA the cell is 40 times under the 100 pA row.
- The DRV rows need Monte Carlo and are not part of the sweep. `ligret drv` is to run them.

## Benches

One xschem testbench per measurement under `cace/templates/` is netlisted into `benches/` by `make decks`.

- `snm` forces one storage node through 1 mOhm and sweeps it, which breaks the loop there, and writes the
  four curves. `python3 -m ligret.post snm` finds the largest square in each lobe by rotated axes.
- `ncurve` forces Q through 1 mOhm from 0 V to the supply with QB free and writes the current injected
  into Q. `python3 -m ligret.post ncurve` takes SVNM, SINM, WTV and WTI from it.
- `hold` writes the hold butterfly at every supply from 50 mV to 800 mV in 10 mV steps, one sample's
  mismatch throughout. `python3 -m ligret.post hold` checks the run, and `ligret.stats` turns the lobes of
  all samples into p(v) and the floor.
- `wm` lowers BL with Q at 1 and takes the BL voltage where Q and QB cross. Transient writes 20 mV either
  side must flip and hold the cell, or the bench prints no figure.
- `leak` sums the currents into VDD, BL and BLB for each stored state.
- `drv` searches each state's static DRV by DC bisection, confirms it with transients at the static value
  and 20 mV either side, and bisects by transient where those disagree. It prints both values of each
  state (`drv_static_*`, `drv_tran_*`), each state's DRV as the larger of the two (`drv_q0_v`,
  `drv_q1_v`) and their maximum (`drv_v`). The standby interval is the deck's parameter `standby` in
  seconds. The committed deck holds 1 ms, and the deck's CACE block sets it from the condition `standby`.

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
  `test_drv_does_not_move_with_the_time_step` fails on the transient value and is a listed miss. On the
  state's DRV, the larger of static and transient, the same case passes (0.194 V at 1 us and 100 ns).
- ngspice's control language puts a vector into a command with six significant digits, and `meas` reads
  a time vector with seven. A 100 ms standby needs nine, so the drv deck counts the read from time =
  `standby` and sets the supply's corners after a long standby from a vector. Where six digits hold those
  corners, as at 1 ms, it keeps them as text, because a change of one bit in a corner can flip a
  transient at its boundary. With the parameter in place, `signoff run signoff/cell6t.toml -j 3` on the
  working tree at commit 558dcd7, uncommitted, gave all 600 DRV samples of the run before it to the last
  digit.
- The transient at the boundary also moves with the order of the netlist's elements. Over 12 orders of
  the same 21 extracted capacitors, fs sample 1 gave a DRV of 0.1533, 0.1623 or 0.1668 V (static DRV
  0.1354 V in all). `make extract` therefore sorts the capacitors of its netlist,
  `build/cell6t/cell6t.ext.spice`, whose devices and capacitors equal those of signoff's extraction.
- The favoured state of a sample reads back right at any supply when the cell falls to its one solution and
  returns to it on the way up. Such a state prints the search bottom, 0.05 V, in 4 to 6 of 40 samples per
  corner. The sample's DRV is the larger of the two states and is not affected.
- At sf the transient DRV lies 175 mV below the static one on average, because the lost state decays more
  slowly than the 1 ms interval. So each state's DRV is the larger of its static and transient values.
  `ligret drv --interval` is to show the transient DRV rising toward the static one with longer
  intervals, and `signoff/pending` lists it until it exists.

### The CACE datasheet and the two engines

`cace/cell6t.yaml` is the cell's CACE datasheet (CACE 2.13.0, cace_format 5.2): one parameter per
testbench, the corners, supply, temperature and seed as conditions, and the rows of the specification on
each bench's figures. Each testbench holds a second code block, `cace`, with the model library, seed,
temperature, supply and cell from CACE's conditions and a data file of the figures. The deck rule of
`make decks` leaves that block out, since signoff supplies the same lines itself.

- CACE always netlists the cell again from `xschem/cell6t.sch` through the cell's `xschemrc`. Without
  `lvs_netlist` set there, xschem added its own drain and source area estimates to each device, and CACE
  read 0.375 V read SNM at tt against signoff's 0.377 V. With `set lvs_netlist 1` in that rc, CACE's
  netlist equals the committed one and both engines give 0.377004 V, as `signoff sim` does (the
  `tests/test_cli.py` cases, run on this machine on 2026-12-24).
- `.option seed` in a deck is applied again at each `reset` (ngspice 45), so a sample keeps one mismatch
  draw through the drv deck's reset under CACE and the own engine (R2; the case is in
  `tests/test_engines.py`).
