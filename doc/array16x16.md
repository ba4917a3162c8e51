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
prints `bit_errors` and `bits_checked` (1024 = 64 reads of 16 bits), and beside them the least read split
and the least storage-node split at Vret in the stored sense (`read_split_min_mv`, `hold_split_min_mv`),
which show what mismatch does to the margins while every count stays at 0. The arithmetic is
`ligret.post pattern`, which signoff, CACE and the own engine all run.

We checked the count once with a second simulation. In a scratch copy of the extracted deck of
`signoff sim signoff/array16x16.toml pattern --corner tt`, 16 current sources pulled the high node of each
cell of word 6 down by 200 uA for 1 ns at 100 ns, on the first ramp down. The post script then counted
exactly 16 bit errors, all in word 6 read after pass 1's standby, with splits of 1.37 V to 1.56 V in the
wrong sense. The DC point does not see such a flip, since its nodesets come from the written data.

## Figures

All figures below come from one `make signoff-array16x16` run on 2 cores of this machine (2026-12-24,
`signoff run signoff/array16x16.toml`, SIGNOFF PASS), on the extracted array at 1.8 V and 27 C with Vret
0.480 V. Every run gave 0 bit errors of 1024.

| corner | samples | bit errors | least read split (mV) | least node split at Vret (mV) |
|---|---|---|---|---|
| tt | nominal | 0 | 1363.1 | 479.96 |
| ss | nominal | 0 | 1373.1 | 479.93 |
| ff | nominal | 0 | 1357.3 | 479.98 |
| sf | nominal | 0 | 1350.9 | 479.73 |
| fs | nominal | 0 | 1379.2 | 479.99 |
| ss | mismatch, seeds 1 to 3 | 0, 0, 0 | 1369.4 to 1373.0 | 479.81 to 479.86 |
| sf | mismatch, seeds 1 to 3 | 0, 0, 0 | 1348.3 to 1350.0 | 479.12 to 479.31 |
| fs | mismatch, seeds 1 to 3 | 0, 0, 0 | 1376.0 to 1379.0 | 479.97 to 479.98 |

The read splits are large because the bench has no sense amplifier and a bit line carries only the
extracted capacitance of 16 cells, so a 1 ns word-line pulse discharges it by over 1.3 V. At 27 C the
storage nodes at Vret split by almost the whole of Vret, since Vret comes from the floor at sf and -40 C.
The runs near the floor (mismatch at -40 C and 1.62 V) belong to the array's crossings, which are not run
yet (pending `ligret:crossings`).

`ligret bench array16x16 pattern --corner tt` on the schematic gave the same four figures through CACE 2.13.0
and through the own engine (0 errors of 1024, least read split 1813.07 mV, least node split 479.959 mV),
in 71 s and 66 s on one core each. `tests/test_both_engines.py` runs the bench through both engines at one
sf mismatch sample in CI.

## Planted fault

`tests/faults/array_open_node.patch` draws cell `xr5c9` from a copy of the cell without the contact between
its Q strip and the pull-up's drain, the open that a missing contact on the node's strip makes. In pass 1
that cell stores a 1 on Q, which only the pull-up holds. The fault's run at tt in the same sign-off read every bit right through the bit lines (least read split 1241.7 mV
against 1363.1 mV without the fault), so no transient read catches the open. The cell kept its 1 through the
1 ms standby on its charge, since the read after the standby found it too. The DC point after pass 1's standby catches it: `xr5c9` splits by -0.480 V, so
`pattern_tt` reads 1 bit error and the `faults` check passes.

## Time

The sign-off run above took 840 s on 2 cores against the array's budget of 25 minutes. DRC, LVS and
extraction took 5 to 6 s each, the 14 runs of the rows 739 s (about 100 s each, two at a time) and the
fault's single run 101 s. CI prints this time after the run (`make signoff-array16x16`).

A run takes about 85 to 100 s, above the plan's aim of 60 s. We timed the transient of the tt deck of
`signoff sim signoff/array16x16.toml pattern --corner tt` on one core each, in copies of its run folder. With a
switch as each bit line's drive it took 89.5 s alone (3,258 accepted and 604 rejected time points). With the
conductance that follows the drive's ramp it took 84.7 s (2,881 accepted and 375 rejected points), about 28
accepted points in each 2 ns read cycle, 24 in each write cycle and 130 in each standby. Without KLU the
same deck took 179 s beside it. In three runs side by side, 0.2 ns and 0.3 ns edges took 76.0 s and 75.3 s
against 80.4 s with 0.1 ns edges, and Gear integration took more points (3,805 accepted and 970 rejected
with the switch), so we kept 0.1 ns edges and the trapezoidal rule.
