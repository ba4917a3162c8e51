# LIGRET

LIGRET (Leakage-Informed Guardband for RETention) sizes a SKY130 6T SRAM cell for low-voltage standby. It
measures the data-retention voltage (DRV) of every Monte Carlo sample over corners, chooses a standby supply
by the leakage-per-useful-bit method of *Fundamental Data Retention Limits in SRAM Standby – Experimental
Results* (Kumar, Qin, Ishwar, Rabaey and Ramchandran, ISQED 2008) with a [31,26,3] Hamming code, and signs
off three drawn blocks: the bitcell `cell6t`, a 16x16 array and a standby rail.

Today the repository holds `cell6t` (schematic, Magic layout, benches, CACE datasheet and its sign-off),
`array16x16` (schematic, Magic layout, the pattern and retention bench, CACE datasheet and its sign-off) and
the `ligret` commands `bench`, `size`, `drv`, `ecc` and `rail`. The other commands and the rail's
circuit are listed as not built in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh clone and run the work.

| command | what it does |
|---|---|
| `make` | checks the tools, makes the venv under `build/venv` (with CACE where it installs), netlists the schematics and benches into `build/views`, draws the layout, runs `ligret bench cell6t snm --corner tt` through the default engine and runs the cell's, the array's and the rail's sign-off |
| `make test` | the same set-up, then pytest, then the recomputation of the floor that `blocks/stbyrail/vret.spice` names (`ligret rail stbyrail --vret check`), then `signoff run signoff/cell6t.toml`, `signoff run signoff/array16x16.toml` and `signoff run signoff/stbyrail.toml`, each followed by its time, then prints `signoff/pending` |

`make test` is what CI runs (`.ci/run`). It works with an empty HOME.

The committed netlist and decks are views of the schematics. After a schematic change, `make netlists decks`
copies the views built under `build/views` into `blocks/`. Neither `make` nor `make test` writes into
`blocks/`, and signoff's `rebuilt` check fails where a committed view differs from the one just built.

## The ligret command

`make` installs `ligret` into the venv (`build/venv/bin/ligret`; `ligret --help`, `ligret COMMAND --help`).
Every command runs a block's testbenches through its CACE datasheet, `blocks/BLOCK/cace/BLOCK.yaml`, whose
rows equal the locked limits (a test compares them).

    ligret bench cell6t snm --corner tt
    ligret bench cell6t drv --corner fs --mc 40 --seed 1 --engine own
    ligret bench array16x16 pattern --corner tt

`ligret bench BLOCK BENCH` runs one datasheet parameter at the given corners (`--corner`, default all five),
with `--mc N` mismatch samples per corner and `--seed S` (sample i of seed S gets the ngspice seed
(S - 1) * 100000 + i, so seed 1 gives signoff's samples). It prints each figure with its unit and corner,
the rows of the specification on them, and the engine line. Two engines run the same datasheet:

- `cace`: CACE (the version pinned in `pyproject.toml`), the default when `import cace` works.
- `own`: the own runner, when CACE does not import or with `--engine own`. It netlists the testbench with
  xschem, substitutes the conditions, expands the kit's `.lib` section into its `.include` lines (faster to
  load, and said in the report) and runs `ngspice -b` with one thread.

Both engines hand a condition with a unit to the deck in its base unit, as CACE does. The hold bench's
`hold_from` and `hold_to` are in mV in the datasheet and reach the deck in V, so the deck steps in whole
millivolts from `nint(1000 * hold_from)`. `tests/test_both_engines.py` runs every bench of the datasheet
through both engines.

`--netlist extracted` runs a bench on our own extraction of the block, `build/BLOCK/BLOCK.ext.spice` from
`make extract`, through the own engine, and the RUNID says `extracted`. `--at NAME=VALUE` sets another
condition of the datasheet, such as the array's `standby_supply` in mV. `make array-vs-pv` sweeps the
array's standby supply at sf with mismatch on the extracted array and compares its lost cells with the
cell's p(v) (`python -m ligret.arraypv`, doc/array16x16.md).
`make rail-crossings` runs the rail bench once on the extracted rail at each process crossing of
`blocks/stbyrail/crossings.toml` through `signoff sim`, outside CI, and exits 1 when a row misses at
one of them (doc/stbyrail.md, Crossings).

Runs go to one folder a worker under `build/runs/`, at most one worker a core (`--jobs`). The report goes
to `runs/RUNID/` (`results.csv`, whose first line names the engine, `results.json` and `report.txt`), written
to a new folder and renamed when complete; RUNID comes from the command, block, bench, corners, engine,
samples and seed. A run that fails (an ngspice error, a missing figure or an unparsed line) is printed and
counted, and the command exits 1; bad input exits 2 with one line and writes nothing.

`ligret size cell6t --ratio 1.5:2.0 --wpd 0.42:1.26` sweeps the cell ratio (W/L of the pull-down over W/L
of the access device), the pull-down width in um (`--wpd`) and the pull-up ratio (`--pu`, W/L of the
pull-up over W/L of the access device). A range `LO:HI:STEP` gives its steps and `LO:HI` its ends and
middle. No device is narrower than 0.42 um, so a narrow access device or pull-up lengthens instead. Each
point is drawn by Magic from its own `params.tcl` (`blocks/cell6t/layout/cell6t.tcl` reads the file named by
`CELL6T_PARAMS`) for its area and DRC count, and ngspice checks that every device has a model bin. A point
that fails either or exceeds the area row is printed as infeasible with its reason, and the others run the
snm, wm, leak and ncurve benches at every corner. The report holds `results.csv` and `results.json` (one
row per point and corner), a PNG of each point's butterflies and N-curve at its worst corner and `map.png`
with the specification's limits. The terminal ends with the points that meet every cell row, with the
present sizes marked.

`ligret drv cell6t --corners tt,ss,ff,sf,fs --mc 40 --seed 7` runs the drv bench for each mismatch sample
at each corner and prints per corner the mean, sigma, mean + 3 sigma and largest DRV and the states at the
search bottom, then the worst corner against the DRV rows. It also runs the hold bench (the hold butterfly
at every supply from 50 mV to 800 mV) at those corners and at the `--temps` places (tt, ss and sf at -40 C,
ff and fs at 125 C) and prints p(v), each state's Gaussian tail of hold SNM below zero at its one-sided 95%
upper bound, summed, beside the counted fraction of samples whose DRV exceeds v, and the floor, the lowest
supply at which the worst place meets the target for `--cells` cells (65,536) at 0.1% bank loss.
`--netlist extracted` takes `build/cell6t/cell6t.ext.spice` from `make extract` and runs on the own engine.
`--interval` adds the transient DRV of 3 samples at the worst corner for standby intervals from 10 us to
100 ms. The report holds a histogram per corner, `p_of_v.png` and, with `--interval`, `interval.png`.
`make mc-long` runs 500 samples at sf and fs with the counted tails beside the Gaussian ones (`--tails`).

`ligret ecc cell6t --code 31,26 --vmin 0.2 --vmax 0.8` takes p(v) and the floor from a drv run (`--drv
RUNID`, by default the run that `blocks/stbyrail/vret.spice` names), runs the leaksweep bench (standby
current of each stored state against supply, 1 mV steps) at each place of that run on its netlist and
engine, and prints per place the supply that minimises the power per useful bit with no coding, with the
Hamming code and at the fundamental limit, its minimum and the saving against no coding at the floor. P(v)
is 1.8 V times the whole current per cell, the rail's draw included. The draw is the worst over the corners
of the rail run of `ligret rail stbyrail --vret check` over 65,536 cells, or without that run the rail-draw
budget of 1.5 pA per cell, and a measured draw above the budget fails. The paper's form, v times the cell
current, is printed beside it. doc/ecc.md gives the study for our cell.
When the drv run is missing, the command exits 2 and names the command that makes it (the one that
`blocks/stbyrail/vret.spice` records) and `--drv RUNID`.

`ligret rail stbyrail --vret auto` writes `blocks/stbyrail/vret.spice` from the floor of a drv run on the
extracted cell through the own engine (`--drv RUNID`, by default the run of the command that `ligret rail
--help` names): Vret is the floor plus the rail-error allowance and the noise margin, rounded up to 10 mV.
`ligret rail stbyrail --vret check`, which CI runs, repeats that run's hold butterflies within 20 mV of the
committed floor. It then runs the rail bench through the own engine at the five process corners (with typical
resistors and capacitors) and on the mismatch samples of the row `rail_offset` of `signoff/stbyrail.toml` at
tt (seed 1, signoff's samples), and prints the worst `error_mv` over the corners, the 3 sigma of `vrail_mv`
over the samples, their sum and the worst `draw_na`. It fails unless the recomputed floor and Vret agree in
whole millivolts, the sum stays within the 30 mV rail-error allowance, Vret lies at or above the floor plus
the sum and the 20 mV noise margin, and the worst draw stays within the rail-draw budget of 1.5 pA per cell
for the drv run's cells. A failed run or a missing figure fails it too. The rail's figures go to
`runs/rail-stbyrail-vret-check-seed1/`, where `ligret ecc` reads the draw. The leak bench includes the file
and prints `ratio_vret` for the stretch row `leak_ratio`.

`ligret rail stbyrail` without `--vret` sizes the rail for the Vret of `blocks/stbyrail/vret.spice` and a
bank of `--cells` cells (65,536 by default). A DC point of the rail at tt, 27 C and 1.8 V, loaded by the
bank's standby current at Vret as a resistor, measures the reference. The ladder takes the least even lower
leg, with the even upper leg nearest the ratio, that draws at most 6 nA at Vret (325 ohm per square) and
puts the rail within 5 mV of Vret. The header takes the fewest fingers that carry the bank's active current
at fs, 125 C and 1.62 V with the rail at 90% of VDD or more, from one finger's current at that drop and one
extracted cell's current with its bit lines at the supply. The amplifier takes the widest tail of 4, 2 and
1 um whose rail bench at tt draws at most the 25 nA design target. A DC point with all three sizes confirms
the rail within 5 mV of Vret. The command then writes the sizes into `blocks/stbyrail/params.tcl`, leaving
its other lines as they are, runs `make blocks/stbyrail/netlist/stbyrail.spice
blocks/stbyrail/benches/rail.sp`, and runs the rail bench at the datasheet's corners through the default
engine or `--engine`, with signoff's mismatch samples (seed 1) where a row asks for them. It prints the
figures and the rows of `signoff/stbyrail.toml` and its limits file, writes
`runs/rail-stbyrail-size-cellsN-ENGINE/` and exits 1 when a binding row at 27 C is missed. A missing or
garbled vret.spice, `--cells` below 1, a Vret closer to the reference than twice the band's half-width and
30 mV (a halved upper leg would then stay near the band) and a Vret that needs more than 128 segments are
bad input, which exits 2 and leaves `params.tcl` and `runs/` as they were.

`make performance` writes `doc/performance.md`: the drv bench at 40 samples through each engine,
`ligret size cell6t` at its defaults on 2 cores, and `ligret drv` at 40 samples and 5 corners through each
engine.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, the SKY130A kit under `$PDK_ROOT`, CACE (from
PyPI, installed by `make`; without it `ligret` runs its own engine) and the `signoff` command, which judges every block. `signoff` is the project's sign-off. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`,
which lists every figure not yet met and every part of the specification not yet built.

## Layout of the repository

| path | contents |
|---|---|
| `blocks/cell6t/xschem/` | schematic and symbol |
| `blocks/cell6t/netlist/cell6t.spice` | netlist generated by xschem (`make netlists`) |
| `blocks/cell6t/params.tcl`, `layout/cell6t.tcl` | device sizes and the Magic script that draws the cell |
| `blocks/cell6t/cace/cell6t.yaml` | CACE datasheet: testbenches, conditions and the specification's rows |
| `blocks/cell6t/cace/templates/` | xschem testbenches, one per measurement |
| `blocks/cell6t/benches/` | ngspice decks netlisted from the testbenches (`make decks`) |
| `blocks/array16x16/xschem/` | schematic and symbol, written by `make_array16x16.py` beside them |
| `blocks/array16x16/netlist/array16x16.spice` | netlist generated by xschem (`make netlists`), with the cell's subcircuit |
| `blocks/array16x16/layout/array16x16.tcl` | the Magic script that draws the cell with `cell6t.tcl` and places it 16 by 16 |
| `blocks/array16x16/cace/` | CACE datasheet, the pattern testbench (written by `make testbench` from `ligret/pattern.py`) and its post script |
| `blocks/array16x16/benches/pattern.sp` | ngspice deck netlisted from the testbench (`make decks`) |
| `blocks/stbyrail/params.tcl` | the standby rail's sizes and segment counts |
| `blocks/stbyrail/xschem/` | schematic and symbol, written by `make_stbyrail.py` from `params.tcl` |
| `blocks/stbyrail/netlist/stbyrail.spice` | netlist generated by xschem (`make netlists`) |
| `blocks/stbyrail/cace/` and `benches/rail.sp` | CACE datasheet, the rail testbench and its deck (`make decks`); doc/stbyrail.md |
| `blocks/stbyrail/layout/stbyrail.tcl` | the Magic script that draws the rail from `params.tcl` and the netlist's transistors |
| `blocks/stbyrail/crossings.toml` | the process crossings of the rail, run outside CI by `make rail-crossings` |
| `blocks/stbyrail/benches/run_rail_array.sh` | the one-off run of the rail with the extracted array as its load, against the rail bench's bank (decks written by `make_rail_array.py`) |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `ligret/` | the Python package: the `ligret` command, the engines, the pool and the SNM arithmetic |
| `tools/` | generators of committed files (`doc/performance.md`) |
| `doc/` | design notes and the design-review table |
| `tests/` | pytest, `cases/` for inputs we write, `faults/` for planted bugs |
