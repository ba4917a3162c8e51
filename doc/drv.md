# DRV note

`ligret drv` finds the data-retention voltage (DRV) of each Monte Carlo sample of the cell and turns the
samples into the floor, the lowest standby supply that keeps the cells on the rail. It runs two benches per
sample through the engines of the CACE datasheet.

- The drv bench gives each state's static, transient and conservative DRV, and the sample's DRV as the
  larger of its two states, as doc/cell6t.md describes.
- The hold bench writes the hold butterfly at every supply from 50 mV to 800 mV in 10 mV steps. Its two
  lobes are the two states' hold SNM.
- p(v) is the sum over the two states of the Gaussian tail of hold SNM below zero at supply v, each at its
  one-sided 95% upper confidence bound for the sample count (the noncentral-t tolerance bound of the
  NIST/SEMATECH e-Handbook of Statistical Methods, section 7.2.6.3). A state lost in any sample counts at
  least its counted fraction.
- The floor is the lowest supply at which the worst place's p(v) meets the target, 1.53e-8 per cell for
  65,536 cells at 0.1% bank loss, and stays met at every higher supply. The places are the five corners at
  27 C and tt, ss and sf at -40 C and ff and fs at 125 C.

## Distribution per corner

`ligret drv cell6t --corners tt,ss,ff,sf,fs --mc 40 --seed 7` ran on the schematic through CACE 2.13.0 on
2026-12-24, on the working tree that became commit ecf0140, with 6 workers (16 min 20 s wall for 200 drv and
400 hold runs). Its report is `runs/drv-cell6t-tt@27+ss@27+ff@27+sf@27+fs@27+tt@-40+ss@-40+sf@-40+ff@125+fs@125-schematic-cace-mc40-seed7/`.
Figures are in volts, and sigma is the sample standard deviation.

| corner | mean | sigma | mean + 3 sigma | largest | states at 0.05 V |
|---|---|---|---|---|---|
| tt | 0.119 | 0.0151 | 0.164 | 0.167 | 1 |
| ss | 0.133 | 0.0158 | 0.180 | 0.162 | 0 |
| ff | 0.108 | 0.0140 | 0.150 | 0.144 | 1 |
| sf | 0.235 | 0.0129 | 0.274 | 0.261 | 1 |
| fs | 0.114 | 0.0155 | 0.161 | 0.149 | 0 |

- sf is the worst corner, with a mean + 3 sigma of 0.274 V against the 0.50 V row and the 0.35 V stretch
  row. Both are met.
- signoff's run at commit 7a33b9a (extracted, seeds 1 to 40, doc/cell6t.md) gave sf a mean of 0.235 V and
  a mean + 3 sigma of 0.280 V. The 6 mV between the two lies within the spread of a 40-sample mean + 3
  sigma, about 0.37 sigma or 5 mV here, and the two runs also differ in netlist.

## p(v) and the floor

The same run gave these floors, each the lowest supply from which the place's p(v) stays at or below
1.53e-8.

| place | floor (V) | place | floor (V) |
|---|---|---|---|
| tt, 27 C | 0.210 | tt, -40 C | 0.370 |
| ss, 27 C | 0.220 | ss, -40 C | 0.400 |
| ff, 27 C | 0.200 | sf, -40 C | 0.470 |
| sf, 27 C | 0.360 | ff, 125 C | 0.190 |
| fs, 27 C | 0.220 | fs, 125 C | 0.300 |

The floor for 65,536 cells is 0.470 V, set by sf at -40 C, where p(v) is 2.4e-8 at 0.460 V and 4.0e-10
at 0.470 V.

- The floor lies far above every sample's DRV. At sf and 27 C the floor is 0.360 V against a largest DRV of
  0.261 V, because the target asks for a Gaussian tail near 5.5 sigma with a 95% bound on 40 samples. The
  counted fraction of samples above v is zero from 0.27 V at sf, so 40 samples cannot show the tail.
- The cold places set the floor, as the plan expected from its probe of the static DRV at cold. From 27 C
  to -40 C the floor rises from 0.210 to 0.370 V at tt, from 0.220 to 0.400 V at ss and from 0.360 to
  0.470 V at sf.
- The floor comes from static hold SNM. It cannot see a state that is lost only in the transient standby,
  such as the ramp-up flips at fs and -40 C (`ligret:drv-rampup` in signoff/pending).
- The floor for Vret must come from the extracted cell on the own engine, which this run is not
  (pending `ligret:vret`).

## Interval study

`ligret drv cell6t --corners sf --temps none --mc 3 --interval --engine own` ran on the schematic on
2026-12-24 on the working tree that became commit ecf0140 (2 min 13 s on 2 cores). It ran the drv bench of
samples 1 to 3 at sf, the worst corner of the run above, for standby intervals of 10 us, 100 us, 1 ms,
10 ms and 100 ms. The transient DRV is the larger of the two states' transient values, in volts.
`doc/drv-interval.png` is that run's `interval.png`, a plot `ligret drv` generated.

| sample | 10 us | 100 us | 1 ms | 10 ms | 100 ms | static |
|---|---|---|---|---|---|---|
| 1 | 0.054 | 0.054 | 0.072 | 0.218 | 0.225 | 0.230 |
| 2 | 0.054 | 0.054 | 0.090 | 0.238 | 0.248 | 0.248 |
| 3 | 0.054 | 0.054 | 0.081 | 0.224 | 0.236 | 0.239 |

The transient DRV rises toward the static value in all three samples. It jumps between 1 ms and 10 ms,
where a lost state has time to decay, and at 100 ms it lies within 5 mV of the static DRV. At 10 us and
100 us every state survives down to the search bottom. The drv rows therefore take each state's larger of
static and transient DRV, as doc/cell6t.md explains.

## make mc-long

`make mc-long` (`ligret drv cell6t --corners sf,fs --temps none --mc 500 --seed 1 --tails --engine own`) ran
on the schematic on 2026-12-24 at commit 06fe68a on 6 cores (21 min wall), report
`runs/drv-cell6t-sf@27+fs@27-schematic-own-mc500-seed1-tails/`.

| corner | mean (V) | sigma (V) | mean + 3 sigma (V) | largest (V) | floor (V) |
|---|---|---|---|---|---|
| sf | 0.234 | 0.0153 | 0.280 | 0.306 | 0.340 |
| fs | 0.120 | 0.0205 | 0.181 | 0.203 | 0.220 |

- No sample exceeds 0.35 V or 0.50 V at either corner, and the Gaussian from mean and sigma gives 2.5e-14
  and below. The largest sf sample, 0.306 V, lies 4.7 sigma above the mean, more than 500 Gaussian samples
  would show, so the sample DRV has a heavier upper tail than a Gaussian.
- At sf the Gaussian bound alone undershoots the counted p(v) where counts exist: 0.188 against 0.284 at
  0.25 V, 0.019 against 0.024 at 0.27 V, 0.0008 against 0.004 at 0.29 V. p(v) takes the larger of the two,
  but beyond the last counted sample the floor rests on the Gaussian alone, so the floor may be low.
