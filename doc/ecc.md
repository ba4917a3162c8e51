# Coding study and Vret

We repeat the method of *Fundamental Data Retention Limits in SRAM Standby – Experimental Results*
(section 1) on our cell. The standby supply v sets both the power per cell P(v) and the chance p(v) that a
cell loses its bit. Lowering v saves power until lost bits cost more than they save, and an error-correcting
code moves that point lower. We compare three curves of power per useful bit.

| scheme | a word survives when | power per useful bit |
|---|---|---|
| no coding | all 26 cells retain | P(v) / (1-p)^26 |
| Hamming [31,26,3] | at most one of its 31 cells fails | (31/26) P(v) / ((1-p)^31 + 31 p (1-p)^30) |
| fundamental limit | (fraction of retaining cells) | P(v) / (1-p) |

## Inputs

- p(v) and the floor come from the `ligret drv` run that `blocks/stbyrail/vret.spice` names:
  `ligret drv cell6t --corners tt,ss,ff,sf,fs --temps tt@-40,ss@-40,sf@-40,ff@125,fs@125 --mc 40 --seed 7
  --netlist extracted --engine own --cells 65536`. p(v) is given on a 10 mV grid and interpolated in its
  logarithm onto the 1 mV grid of the study. Where both states are lost, the sum of the two states'
  probabilities exceeds 1, and the study takes 1.
- The cell current comes from the leaksweep bench. It holds each stored state, sweeps the supply with both
  bit lines from 1.8 V down to 50 mV in 1 mV steps and records the whole current into VDD, BL and BLB. The
  study takes the mean of the two states at each place of the drv run, on the extracted cell, without
  mismatch.
- P(v) is 1.8 V times the whole current drawn per cell, because the rail is a linear regulator and every
  cell current comes from 1.8 V. The current is the cell's leakage at v plus the rail's own draw. The rail
  is not built, so its draw is the rail-draw budget of 1.5 pA per cell, fixed before the rail is designed.
  The paper's form, v times the cell current, is what an ideal converter would give, and we print it beside
  ours.

## Result

`ligret ecc cell6t --code 31,26 --vmin 0.2 --vmax 0.8` (own engine, the drv run above) gives the
following at sf and -40 C, the place that sets the floor of 0.430 V. The saving is against no coding at the
floor.

| P(v) | scheme | least at (V) | least (W per useful bit) | saving |
|---|---|---|---|---|
| 1.8 V x current | no coding | 0.406 | 2.711e-12 | 0.0% |
| 1.8 V x current | Hamming | 0.381 | 3.231e-12 | -19.2% |
| 1.8 V x current | limit | 0.389 | 2.710e-12 | 0.0% |
| v x current | no coding | 0.367 | 2.113e-15 | 19.5% |
| v x current | Hamming | 0.355 | 2.362e-15 | 10.0% |
| v x current | limit | 0.340 | 1.897e-15 | 27.7% |

![Power per useful bit at sf, -40 C, P(v) as 1.8 V times the current](ecc-regulated-form.png)

![Power per useful bit at sf, -40 C, P(v) as v times the current](ecc-paper-form.png)

- With the regulator's 1.8 V form the code never pays. At -40 C the cell leaks a few fA, so the rail-draw
  budget of 1.5 pA is nearly all of P(v), and lowering v saves almost nothing while the code's 31/26
  overhead costs 19.2%.
- With the paper's form, no coding at 0.367 V saves 19.5% against the floor and the code saves less. The
  Hamming curve's least lies 12 mV lower than the uncoded one, but the 31/26 overhead outweighs it.
- At every other place of the run, no coding is also the better scheme in both forms (the run's report.txt
  holds the whole table). With the 1.8 V form at 27 C the uncoded least lies at 0.200 V, the grid's lower
  end, at tt, ff and fs, and at 0.201 V at ss, so there it may lie below the grid.
- The paper's 90 nm chip had a worst DRV of 190 mV and coding saved about 40% of leakage power per useful
  bit. These figures are context and gate nothing. Our p(v) at sf and -40 C falls from 1.4e-4 at 0.380 V to
  3.5e-8 at 0.420 V, so the span of supply in which a code can trade lost bits for power is narrow.

## What differs from the paper's method

- P(v) is 1.8 V times the current, not v times the current, and it holds the rail's draw. This is the
  second review's case 5 and finding R14 in doc/design_review.rst.
- p(v) is a 95% upper bound per state from hold SNM over 40 samples and not a measured DRV histogram. It
  cannot see a state lost only during a transient standby (ligret:drv-rampup in signoff/pending).
- The rail's draw is a budget. When the rail is measured, its draw replaces the budget, and `rail` and CI
  fail where it exceeds 1.5 pA per cell. That part waits for the rail (stbyrail in signoff/pending).

## Vret

`ligret rail stbyrail --vret auto` read the floor of the drv run above, 0.430 V, set by sf at -40 C with
p(v) 2.94e-9 against the target 1.53e-8, and wrote `blocks/stbyrail/vret.spice` with a Vret of 0.480 V. That
is the floor plus the 30 mV rail-error allowance and the 20 mV noise margin, rounded up to 10 mV. The file
names the run and the command.

CI runs `ligret rail stbyrail --vret check`. It repeats the hold butterflies of that command, with the
same netlist, engine and seeds, at the five supplies within 20 mV of the committed floor, recomputes p(v)
and the floor, and fails unless the floor and Vret agree in whole millivolts. A floor that moved out of the
window fails as well, since the window's bottom then meets the target everywhere or its top misses it
somewhere. The check assumes that p(v) stays under the target above the window, as it did over the whole
run. On this machine it took 133 s on 2 cores for 400 hold runs. It repeated the run's p(v) at 410 to
450 mV to the printed digits, and the leak bench's `ratio_vret` at tt is 14.0 on the extracted cell
(`signoff sim signoff/cell6t.toml leak --corner tt`), against the stretch row's 5.
