# array16x16 design note

`array16x16` is 256 instances of the signed-off `cell6t` in 16 rows and 16 columns. A row shares a word
line and a column shares a bit-line pair. Odd columns are mirrored in x and odd rows in y, so that
neighbours share wells, rails and bit-line contacts. The periphery (decoders, precharge, sense amplifiers,
write drivers) is outside the block, and the pattern bench drives the ports with sources.

| port | direction | note |
|---|---|---|
| `WL0` to `WL15` | input | word lines, one per row |
| `BL0` to `BL15`, `BLB0` to `BLB15` | inout | bit lines, one pair per column |
| `VDD` | supply | array supply, the rail in standby |
| `VSS` | ground | |

## Schematic

`xschem/make_array16x16.py` writes `array16x16.sch` and its symbol, with one instance `xrRcC` per cell and
no m= on the cell. `make netlists` writes `netlist/array16x16.spice` through the array's `xschemrc`, which
adds the cell's folder, so the netlist holds the cell's subcircuit after the array's and LVS sees no black
box. `tests/test_array.py` compares the committed schematic with its generator's output and checks each
instance's row and column in the netlist.

## Layout

`layout/array16x16.tcl` sources the cell's own script to draw `cell6t` and places it 16 by 16 at the cell's
pitch (3.34 um by 2.71 um). VSS and VDD come up on two metal2 straps at the right side, each row's metal1
rails reaching them through one via, so the word lines stay open at the left and the bit lines at the bottom
and top. Every port is labelled on metal in the top cell, and so are the 512 storage nodes, as `xrRcC_Q`
and `xrRcC_QB` on the local interconnect of each node's strip. Under a layout fault signoff keeps only the
top cell's labels, and the bench's probe `v(xdut.xr3c5.q)` then reads `xdut.xr3c5_q`.

`make layout` prints the area and fails unless Magic's full DRC of the whole array ends with 0 errors.

    array16x16: area 2414.05 um2 against 256 x cell pitch 2317.16 um2

The outline is 55.04 um by 43.86 um, 4.2% above 256 cell pitches, for the straps and the implant of the
outer bit-line contacts. The extraction is capacitance only (903 fF in all), so the straps' and the bit
lines' resistance are not simulated.

`make extract` also writes our own extraction of the array, `build/array16x16/array16x16.ext.spice`, which
`ligret bench array16x16 pattern --netlist extracted` runs through the own engine. `layout/extract.tcl`
flattens a copy of the array and extracts it with the cell's settings, so that a storage node takes the
name of its top-cell label, and the own engine reads the bench's probe `v(xdut.xr3c5.q)` as
`v(xdut.xr3c5_q)`. `tests/test_array_extracted.py` compares this netlist with the one signoff extracts (the
same ports in the same order, the same 1,536 devices, and the same capacitors, where ours also keeps 960 of
0 F) and runs the bench at tt on both: the own engine on ours and `signoff sim` on signoff's give the same
figures (0 errors, least read split 1363.13 mV, least node split 479.998 mV, on 2026-12-24).

## Pattern bench

`cace/templates/tb_pattern.sch` is written by `python -m ligret.pattern testbench` (`make testbench`) from
the pattern and the timing in `ligret/pattern.py`, and `make decks` netlists it to `benches/pattern.sp`.
The bench writes 16 words in 16 cycles (words 0 and 15 get 0x0000 and 0xFFFF, odd words 0xAAAA and even
words 0x5555), reads them back in 16 cycles, lowers VDD to Vret for 1 ms, raises it and reads all 16 words
again. A second pass writes the complement of every word and repeats the reads and the standby. Vret comes
from `blocks/stbyrail/vret.spice`, which the deck includes.

Each bit line has a driver source and a drive between the driver and the line, a current of 1 S times
`v(drive)` times the voltage across it. The drive is on (1) to write and to precharge and off (0) to read.
In standby the supply and every driver follow the same ramps to Vret and back, as in the cell's hold bench.

| step | start | length | what moves |
|---|---|---|---|
| write cycle | every 2 ns from 10 ns | 2 ns | the drivers move to the word's data and the word line rises, both with 0.1 ns edges; the word line stays up 1.5 ns |
| precharge | 1 ns before the first read of a block | 1 ns | every driver returns to 1.8 V with the drive on |
| read cycle | every 2 ns | 2 ns | the drive turns off and the word line rises, with 0.1 ns edges; the word line stays up 1 ns |
| strobe | where the word line starts to fall, 1 ns after it rose | | the split BL minus BLB is sampled, and the drive turns on again, which precharges |
| standby | after the 16 reads of a pass | 1 us down, 1 ms at Vret, 1 us up, 1 us settling | VDD and every driver |
| gap between passes | | 10 ns | |

A bit reads right when its split at the strobe is at least 100 mV in the stored sense. After each pass's
standby one DC operating point of the array at Vret, with nodesets from that pass's data, counts every cell
whose storage nodes split by less than half of Vret in the stored sense as one more bit error. The bench
prints `bit_errors` and `bits_checked` (1024 = 64 reads of 16 bits). Beside them it prints the errors of the
reads and of the DC points apart (`read_errors`, `dc_errors`), the cells with any error (`cells_lost`), and
the least read split and the least storage-node split at Vret in the stored sense (`read_split_min_mv`,
`hold_split_min_mv`), which show what mismatch does to the margins while every count stays at 0. A DC point
whose storage nodes lie more than 50 mV outside 0 V to Vret is not at Vret, and fails the run. ngspice gives
such a point when its op fails and it falls back to a transient from the sources' values at time 0.

The deck sets `gmin` to 1e-15 S, as the cell's benches do. At -40 C a cell at Vret draws well under 1 pA,
so ngspice's default of 1 pS on every junction leaks more than the cell holds. It also turns gmin and source
stepping off and allows 1000 Newton iterations at a DC point (`itl1`), because stepping drops the nodesets
and lands a weak cell in either state. A DC point that does not converge from the written data fails the
run.

The standby supply is Vret unless the datasheet's condition `standby_supply` (in mV) is above 0, so
`ligret bench array16x16 pattern --corner sf --mc 3 --at standby_supply=250` runs the standby at 250 mV.
signoff's decks always take Vret. The arithmetic is
`ligret.post pattern`, which signoff, CACE and the own engine all run.

We checked the count once with a second simulation. In a scratch copy of the extracted deck of
`signoff sim signoff/array16x16.toml pattern --corner tt`, 16 current sources pulled the high node of each
cell of word 6 down by 200 uA for 1 ns at 100 ns, on the first ramp down. The post script then counted
exactly 16 bit errors, all in word 6 read after pass 1's standby, with splits of 1.37 V to 1.56 V in the
wrong sense. The DC point does not see such a flip, since its nodesets come from the written data.

## Figures

All figures below come from one `make signoff-array16x16` run on 2 cores of this machine (2026-12-24,
`signoff run signoff/array16x16.toml`, SIGNOFF PASS, the deck of commit 77f1cae), on the extracted array at
1.8 V and 27 C with Vret 0.480 V. Every run gave 0 bit errors of 1024.

| corner | samples | bit errors | least read split (mV) | least node split at Vret (mV) |
|---|---|---|---|---|
| tt | nominal | 0 | 1363.13 | 479.998 |
| ss | nominal | 0 | 1373.13 | 479.998 |
| ff | nominal | 0 | 1357.35 | 479.998 |
| sf | nominal | 0 | 1350.90 | 479.956 |
| fs | nominal | 0 | 1379.21 | 479.999 |
| ss | mismatch, seeds 1 to 3 | 0, 0, 0 | 1369.44 to 1372.96 | 479.994 |
| sf | mismatch, seeds 1 to 3 | 0, 0, 0 | 1348.25 to 1350.00 | 479.829 to 479.846 |
| fs | mismatch, seeds 1 to 3 | 0, 0, 0 | 1376.02 to 1378.99 | 479.991 to 479.995 |

The read splits are large because the bench has no sense amplifier and a bit line carries only the
extracted capacitance of 16 cells, so a 1 ns word-line pulse discharges it by over 1.3 V. At 27 C the
storage nodes at Vret split by almost the whole of Vret, since Vret comes from the floor at sf and -40 C.

`ligret bench array16x16 pattern --corner tt` on the schematic gave the same figures through CACE 2.13.0
and through the own engine (0 errors of 1024, least read split 1813.08 mV, least node split 479.997 mV),
in 91 s and 84 s on one core each, side by side (2026-12-25, the deck of commit 77f1cae). `tests/test_both_engines.py` runs the bench through both engines at one
sf mismatch sample in CI.

## Crossings

We ran the bench once outside CI at the crossings, on the extracted array with Vret 0.480 V and VDD
1.62 V, with `signoff sim signoff/array16x16.toml pattern -j 1 --corner C --at temp=T --at vdd=1.62`
(nominal and seeds 1 to 3, the deck of commit 77f1cae, 2026-12-24). Each corner took 517 to 550 s on one
core.

| corner | temperature | samples | bit errors | least read split (mV) | least node split at Vret (mV) |
|---|---|---|---|---|---|
| sf | -40 C | nominal | 0 | 1216.5 | 479.94 |
| sf | -40 C | seeds 1 to 3 | 0, 0, 0 | 1215.9 to 1216.1 | 479.62 to 479.68 |
| ss | -40 C | nominal | 0 | 1238.5 | 480.00 |
| ss | -40 C | seeds 1 to 3 | 0, 0, 0 | 1229.5 to 1238.0 | 479.97 to 479.98 |
| ff | 125 C | nominal | 0 | 1224.0 | 479.96 |
| ff | 125 C | seeds 1 to 3 | 0, 0, 0 | 1216.5 to 1220.8 | 479.89 to 479.92 |
| fs | 125 C | nominal | 0 | 1255.6 | 479.88 |
| fs | 125 C | seeds 1 to 3 | 0, 0, 0 | 1249.5 to 1250.2 | 479.54 to 479.69 |

Every bit read right and every cell held its DC state. An earlier run of the cold crossings, with ngspice's
default gmin of 1 pS and with gmin stepping, lost cells at ss and sf with mismatch (up to 5 wrong reads
after the standby, and hundreds of DC errors where stepping had dropped the nodesets). In a scratch run at
sf with mismatch, -40 C and 0.48 V, 8 of 64 cells lost their state with the default gmin and none with
1e-15 S, so those losses came from the simulator's leak and not from the cell. The bench has used 1e-15 S
and no stepping since.

## The array against p(v)

`ligret drv` gives p(v), the chance that a cell loses a state at supply v, from per-state hold butterflies
of its Monte Carlo samples. The array with mismatch counts lost cells directly. `make array-vs-pv` runs
`ligret drv cell6t --corners sf --temps none --mc 40 --seed 7 --netlist extracted --engine own` and the
pattern bench with mismatch at sf and 27 C on the extracted array, with the standby at 270, 280 and 290 mV
(`--at standby_supply=MV`, seed 1, 3, 6 and 12 samples, the same draws at every supply). Then
`python -m ligret.arraypv` puts the counted fraction of lost cells, with its two-sided 95% Clopper-Pearson
interval, beside p(v) and beside the cell Monte Carlo's counted fraction of DRV above v. A cell counts as
lost when any of its reads or DC points is wrong (`cells_lost`). We ran these runs on 2026-12-24 (runs
`drv-cell6t-sf@27-extracted-own-mc40-seed7` and `arraypv-sf@27-cells_lost`).

| supply (V) | runs | cells | lost | fraction | 95% interval | p(v) | cell Monte Carlo, DRV above v |
|---|---|---|---|---|---|---|---|
| 0.270 | 3 | 768 | 2 | 0.0026 | 0.00032 to 0.0094 | 0.071 | 0.025 (1 of 40) |
| 0.280 | 6 | 1536 | 4 | 0.0026 | 0.00071 to 0.0067 | 0.021 | 0 |
| 0.290 | 12 | 3072 | 1 | 0.00033 | 0.0000082 to 0.0018 | 0.0066 | 0 |

By p(v) the array should have lost 54, 33 and 20 cells. It lost 2, 4 and 1, and p(v) lies above the
interval at every supply, 8 to 27 times the counted fraction. So the array does not show the floor to be
low. It shows p(v) to be high here, for three reasons.

- p(v) sums one-sided 95% upper bounds over both states, from 40 samples.
- A sample that loses one state counts in both, since its butterfly gives both lobes 0 V. In the 200-sample
  run `drv-cell6t-sf@27-extracted-own-mc200-seed7` the counted part of p(v) is twice the fraction of
  samples with DRV above v (0.05 against 0.025 at 0.27 V, 0.02 against 0.01 at 0.28 V). `signoff/pending`
  lists this as `ligret:pv-double-count`. It errs high and leaves p(v) unchanged where no sample loses a
  state.
- One sample of 40 above 0.27 V has a 95% interval of 0.00063 to 0.13.

Two scratch runs outside the make target counted the static loss at 270 mV on more cells. The DC points
alone of the extracted array's deck, at 8 more seeds, lost 15 cells of 2,048 (0.0073, interval 0.0041 to
0.012). 2,048 instances of the extracted cell, each holding one state (4 seeds of 512), lost 11 states,
about 0.011 per cell for its two states. The 200-sample run counts 5 samples with DRV above 0.27 V (0.025,
interval 0.0082 to 0.057). The array's fraction at 270 mV thus lies within 3 times the scratch runs, and the
cell Monte Carlo's count lies 2 to 3 times above them, near the low end of its own interval.

The reads and the DC points see different losses. At 270 mV the one cell that read wrong also failed its
DC point. At 280 and 290 mV 3 cells read wrong after the standby while their DC points at the standby
supply held, so they lost their state on the transient standby or its ramps, which the static floor does
not see (`ligret:drv-rampup`). `cells_lost_read` (`arraypv-sf@27-cells_lost_read`) counts 1, 2 and 1.

At 260 mV the DC point of sample 1 did not converge from the written data, so its run failed (sample 2 lost
8 cells of 256, where p(v) is 0.2). The sweep starts at 270 mV, and `signoff/pending` lists this as
`ligret:array-dc-low`.

## Planted faults

`tests/faults/array_open_node.patch` draws cell `xr5c9` from a copy of the cell without the contact between
its Q strip and the pull-up's drain, the open that a missing contact on the node's strip makes. In pass 1
that cell stores a 1 on Q, which only the pull-up holds. In the sign-off run above the fault's run at tt
read every bit right (least read split 1363.11 mV against 1363.13 mV without the fault), so no transient
read catches the open, and the cell kept its 1 through the 1 ms standby on its charge. The DC point after
pass 1's standby catches it: `xr5c9` splits the wrong way, so `pattern_tt` reads 1 bit error and the
`faults` check passes.

`tests/faults/vret_at_static_drv.patch` sets Vret in a copy of `blocks/stbyrail/vret.spice` to the sf mean
static DRV of the cell, 0.235 V, and must fail the own row `pattern_mismatch_sf` (the mismatch row at sf
alone, three seeds). In the sign-off run above its three runs gave 229, 174 and 153 bit errors. The reads
found 136, 76 and 56 of them and the DC count 93, 98 and 97, and 159, 119 and 99 cells had an error, so
both parts of the bench catch it.

## Time

The sign-off run above took 1354 s on 2 cores against the array's budget of 25 minutes, while our array
sweep ran on 6 other cores of the machine. DRC, LVS and extraction took 6 to 8 s each, the 14 runs of the
rows 971 s (about 139 s each, two at a time) and the two faults 382 s (one run for the open node and three
for Vret). CI prints this time after the run (`make signoff-array16x16`).

Two clean-clone CI runs on 2 cores with the same deck took 1339 s (commit d116722) and 1639 s (commit
71e794d, an hour later, with the cell's sign-off also slower, 557 s against 428 s). The second is over the
array's budget of 25 minutes, and `signoff/pending` lists it as `ligret:array-time`.

A run alone on a core takes about 85 to 100 s, above the plan's aim of 60 s. We timed the transient of the tt deck of
`signoff sim signoff/array16x16.toml pattern --corner tt` on one core each, in copies of its run folder. With a
switch as each bit line's drive it took 89.5 s alone (3,258 accepted and 604 rejected time points). With the
conductance that follows the drive's ramp it took 84.7 s (2,881 accepted and 375 rejected points), about 28
accepted points in each 2 ns read cycle, 24 in each write cycle and 130 in each standby. Without KLU the
same deck took 179 s beside it. In three runs side by side, 0.2 ns and 0.3 ns edges took 76.0 s and 75.3 s
against 80.4 s with 0.1 ns edges, and Gear integration took more points (3,805 accepted and 970 rejected
with the switch), so we kept 0.1 ns edges and the trapezoidal rule.
