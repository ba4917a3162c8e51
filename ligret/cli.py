import argparse
import sys
from pathlib import Path

from ligret import bench, drv, ecc, rail, railsize, size

DESCRIPTION = """\
LIGRET sizes a SKY130 6T cell for low-voltage standby, finds the data-retention
voltage of every Monte Carlo sample over corners and picks a standby supply.
Every command runs a block's testbenches through its CACE datasheet,
blocks/BLOCK/cace/BLOCK.yaml, with CACE when it imports and else with the own
runner. Results go to runs/RUNID/."""

BENCH_DESCRIPTION = """\
Run one parameter of a block's datasheet, a testbench, at the given corners and
print its figures, one line each with unit and corner, then the rows of the
specification on them. Without --mc each corner runs once without mismatch.
With --mc N each corner runs N mismatch samples, where sample i of seed S gets
the ngspice seed (S - 1) * 100000 + i, so seed 1 gives signoff's samples.
The report goes to runs/RUNID/ (results.csv, results.json, report.txt), whose
first line names the engine that ran. The exit status is 1 when a run failed."""


SIZE_DESCRIPTION = """\
Sweep the 6T cell over a grid of cell ratio, pull-down width and pull-up ratio,
all ratios of W/L over the access device's W/L. No device is narrower than
0.42 um: where the pull-down width over the ratio falls below it, the access
device stays at 0.42 um and lengthens, and so does the pull-up. A range without
a step gives its ends and its middle. Each point is drawn by Magic from its
params.tcl (area and DRC count) and checked for model bins; a point that does not
draw clean, has no model bin or exceeds the area row is printed as infeasible.
The others run the snm, wm, leak and ncurve benches at each corner. The report
goes to runs/RUNID/ with results.csv, results.json and PNG plots, and the
terminal ends with the points that meet every cell row."""


DRV_DESCRIPTION = """\
Find the data-retention voltage of every Monte Carlo sample at each corner: the
lowest standby supply at which both stored states survive, each state's DRV the
larger of its static and transient values. Print per corner the mean, sigma,
mean + 3 sigma, largest and the states at the search bottom, and the worst
corner against the DRV rows. Then p(v), the probability per cell that a state's
hold SNM falls below zero at supply v (a Gaussian per state, at its one-sided
95% upper bound), and the floor: the lowest supply at which the worst place's
p(v) meets the target for --cells cells at 0.1% bank loss. The floor also takes
the --temps places. Sample i of seed S gets the ngspice seed (S - 1) * 100000 + i.
The report goes to runs/RUNID/ with results.csv, results.json and PNG plots."""

ECC_DESCRIPTION = f"""\
Standby power per useful bit against the standby supply v, after Fundamental
Data Retention Limits in SRAM Standby: with no coding (a word of K cells
survives when all retain), with the [N,K,3] Hamming code (a word survives when
at most one of its N cells fails) and the fundamental limit over the fraction of
retaining cells. p(v) and the floor come from a ligret drv run. P(v) is
{ecc.REGULATOR_SUPPLY_V} V times the whole current per cell, the cell's leakage at v (mean of both
states, from the leaksweep bench at each place of the drv run, on its netlist
and engine) plus the rail's draw per cell. That is the worst draw_na over the
corners of the rail run of ligret rail stbyrail --vret check over the default
bank, or without that run the rail-draw budget of {ecc.RAIL_DRAW_BUDGET_A * 1e12:g} pA per cell, which
also caps the measured draw. The paper's form, v times the cell's leakage, is
printed beside it. Per place and for the
place that sets the floor, print the supply that minimises each curve on a 1 mV
grid from --vmin to --vmax, the minimum and the saving against no coding at the
floor. The report goes to runs/RUNID/ with results.csv, results.json and PNGs."""


RAIL_DESCRIPTION = f"""\
With --vret auto, read the floor of a ligret drv run on the extracted cell
through the own engine, and write blocks/stbyrail/vret.spice with Vret, the
floor plus the {rail.RAIL_ERROR_ALLOWANCE_MV} mV rail-error allowance and the {rail.NOISE_MARGIN_MV} mV noise margin rounded up
to {rail.STEP_MV} mV, the floor, and the run and command that made it. With --vret check,
rerun that command's hold butterflies (DC only) within {rail.WINDOW_MV} mV of the committed
floor and recompute the floor. Then run the rail bench through the own engine
at its corners and on the samples of the row {rail.OFFSET_ROW} of {rail.SIGNOFF_FILE}
(seed {rail.RAIL_SEED}, signoff's samples), print the worst error_mv over the corners, the
3 sigma of vrail_mv over the samples, their sum and the worst draw_na, and
write them to runs/{rail.rail_run_id()}/. Fail unless the floor and Vret agree
in whole millivolts, the sum stays within the {rail.RAIL_ERROR_ALLOWANCE_MV} mV allowance, Vret lies at
or above the floor plus the sum and {rail.NOISE_MARGIN_MV} mV, and the worst draw stays within
the rail-draw budget of {ecc.RAIL_DRAW_BUDGET_A * 1e12:g} pA per cell for the drv run's cells.

Without --vret, size the rail for the Vret of blocks/stbyrail/vret.spice and
--cells cells. A DC point at tt, 27 C with the bank as a load measures the
reference. The ladder takes the least even lower leg, with the even upper leg
nearest the ratio, that draws at most {railsize.LADDER_CURRENT_A * 1e9:g} nA at Vret ({railsize.SHEET_OHMS} ohm per square)
and puts the rail within {railsize.RAIL_TOLERANCE_MV} mV of Vret. The header takes the fewest fingers
that carry the bank's active current at {railsize.HEADER_CORNER}, {railsize.HEADER_TEMPERATURE_C} C and {railsize.HEADER_VDD_V} V with the rail at
{railsize.HEADER_RAIL_FRACTION:.0%} of VDD or more, and the amplifier the widest tail of {", ".join(f"{width:g}" for width in railsize.TAIL_WIDTHS_UM)} um whose rail
bench draws at most {railsize.DRAW_TARGET_NA} nA at tt. A DC point confirms the rail within {railsize.RAIL_TOLERANCE_MV} mV of
Vret. The sizes go into blocks/stbyrail/params.tcl, make rebuilds the netlist
and the bench's deck, and the rail bench runs at the datasheet's corners, with
mismatch samples where a row asks for them, against the rows of
signoff/stbyrail.toml. The report goes to runs/RUNID/, and the exit status is
1 when a binding row at 27 C is missed. A Vret closer to the reference than
twice the band's half-width and {railsize.FAULT_CLEARANCE_MV} mV, or one that needs more than {railsize.MOST_SEGMENTS}
segments, is bad input."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # One clear line, as for every other bad input.
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def project_root(start: Path) -> Path:
    for folder in (start, *start.parents):
        if (folder / "blocks").is_dir() and (folder / "signoff").is_dir():
            return folder
    raise bench.BadInput(f"no project here: neither {start} nor a folder above it holds blocks/ and signoff/")


def build_parser() -> Parser:
    parser = Parser(prog="ligret", description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", parser_class=Parser)
    commands.required = True
    run = commands.add_parser("bench", help="run one datasheet parameter and print its figures",
                              description=BENCH_DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    run.add_argument("block", metavar="BLOCK", help="block name, as blocks/BLOCK")
    run.add_argument("bench", metavar="BENCH",
                     help="parameter of the datasheet (snm, wm, leak, drv for cell6t; pattern for array16x16)")
    run.add_argument("--corner", nargs="+", default=[], metavar="C",
                     help="corners to run (default: the datasheet's corners)")
    run.add_argument("--engine", choices=("cace", "own"), help="force an engine (default: cace when it imports)")
    run.add_argument("--mc", type=int, metavar="N", help="mismatch samples per corner")
    run.add_argument("--seed", type=int, default=1, metavar="S", help="seed of the sample set (default 1)")
    run.add_argument("--vdd", type=float, metavar="V", help="supply (default: the datasheet's typical)")
    run.add_argument("--temp", type=float, metavar="C", help="temperature in C (default: the datasheet's typical)")
    run.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                     help="another condition of the datasheet, a number in its unit (standby_supply=250 runs "
                          "the array's standby at 250 mV); repeat for more")
    run.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"),
                     help="the block's netlist (extracted: build/BLOCK/BLOCK.ext.spice from make extract, own "
                          "engine)")
    run.add_argument("--jobs", type=int, default=0, metavar="N",
                     help="workers, one ngspice each (default and most: the cores this process may use)")
    sweep = commands.add_parser("size", help="sweep the cell's sizes over a grid and corners",
                                description=SIZE_DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    sweep.add_argument("block", metavar="BLOCK", help="block name, as blocks/BLOCK (cell6t)")
    sweep.add_argument("--ratio", default=size.DEFAULT_RATIO, metavar="LO:HI[:STEP]",
                       help=f"cell ratio, W/L of the pull-down over W/L of the access device (default {size.DEFAULT_RATIO})")
    sweep.add_argument("--wpd", default=size.DEFAULT_WPD, metavar="LO:HI[:STEP]",
                       help=f"pull-down width in um (default {size.DEFAULT_WPD})")
    sweep.add_argument("--pu", default=size.DEFAULT_PULL_UP, metavar="LO:HI[:STEP]",
                       help=f"pull-up ratio, W/L of the pull-up over W/L of the access device (default {size.DEFAULT_PULL_UP})")
    sweep.add_argument("--length", type=float, default=size.CELL_LENGTH_UM, metavar="UM",
                       help=f"nfet length in um (default {size.CELL_LENGTH_UM})")
    sweep.add_argument("--corner", nargs="+", default=[], metavar="C",
                       help="corners to run (default: the datasheet's corners)")
    sweep.add_argument("--engine", choices=("cace", "own"), help="force an engine (default: cace when it imports)")
    sweep.add_argument("--jobs", type=int, default=0, metavar="N",
                       help="workers, one ngspice or Magic each (default and most: the cores this process may use)")
    retention = commands.add_parser("drv", help="Monte Carlo DRV per corner, p(v) and the floor",
                                    description=DRV_DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    drv.add_arguments(retention)
    coding = commands.add_parser("ecc", help="power per useful bit with and without a Hamming code",
                                 description=ECC_DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    coding.add_argument("block", metavar="BLOCK", help="block name, as blocks/BLOCK (cell6t)")
    coding.add_argument("--code", default="31,26", metavar="N,K", help="Hamming code, length and data bits (default 31,26)")
    coding.add_argument("--vmin", type=float, default=0.2, metavar="V", help="lowest standby supply in V (default 0.2)")
    coding.add_argument("--vmax", type=float, default=0.8, metavar="V", help="highest standby supply in V (default 0.8)")
    coding.add_argument("--cells", type=int, metavar="N",
                        help="cells on the rail, for the floor's target (default: the drv run's)")
    coding.add_argument("--drv", metavar="RUNID",
                        help="the drv run that gives p(v) and the floor (default: the run that "
                             "blocks/stbyrail/vret.spice names)")
    coding.add_argument("--jobs", type=int, default=0, metavar="N",
                        help="workers, one ngspice each (default and most: the cores this process may use)")
    standby = commands.add_parser("rail", help="size the standby rail, or write Vret and check it",
                                  description=RAIL_DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    standby.add_argument("block", metavar="BLOCK", help="block name, as blocks/BLOCK (stbyrail)")
    standby.add_argument("--vret", choices=("auto", "check"),
                         help="auto: write blocks/stbyrail/vret.spice from a drv run; check: recompute its floor "
                              "(default: size the rail for that Vret)")
    standby.add_argument("--drv", metavar="RUNID",
                         help="the drv run for --vret auto (default: the run of " + " ".join(rail.default_drv_command())
                         + ")")
    standby.add_argument("--cells", type=int, metavar="N",
                         help=f"cells on the rail, for sizing (default {railsize.DEFAULT_CELLS})")
    standby.add_argument("--engine", choices=("cace", "own"),
                         help="force the engine of the rail bench after sizing (default: cace when it imports)")
    standby.add_argument("--jobs", type=int, default=0, metavar="N",
                         help="workers, one ngspice each (default and most: the cores this process may use)")
    return parser


def main(argv: list[str] | None = None) -> int:
    parser = build_parser()
    arguments = parser.parse_args(argv)
    prog = f"ligret {arguments.command}"
    try:
        project = project_root(Path.cwd())
        if arguments.command == "bench":
            request = bench.Request(
                arguments.block, arguments.bench, tuple(arguments.corner), arguments.engine, arguments.mc,
                arguments.seed, arguments.vdd, arguments.temp, arguments.jobs or bench.pool.cores(),
                tuple(arguments.at), arguments.netlist)
            return bench.run(project, request)
        if arguments.command == "drv":
            return drv.run(project, drv.request_of(arguments))
        if arguments.command == "ecc":
            request = ecc.Request(arguments.block, arguments.code, arguments.vmin, arguments.vmax, arguments.cells,
                                  arguments.drv, arguments.jobs or bench.pool.cores())
            return ecc.run(project, request)
        if arguments.command == "rail":
            request = rail.Request(arguments.block, arguments.vret, arguments.drv, arguments.jobs or bench.pool.cores(),
                                   arguments.cells, arguments.engine)
            return rail.run(project, request)
        if arguments.command == "size":
            request = size.Request(arguments.block, arguments.ratio, arguments.wpd, arguments.pu, arguments.length,
                                   tuple(arguments.corner), arguments.engine, arguments.jobs or bench.pool.cores())
            return size.run(project, request)
    except bench.BadInput as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
