import argparse
import os
import sys
from pathlib import Path

from ligret import pattern as array_pattern
from ligret.curves import CurveError, butterfly_lobes, ncurve_figures, read_hold, read_sweep

BIASES = ("read", "hold")

SNM_HELP = """\
Read the butterfly curves that the snm bench writes in RUNDIR (snm_read_fwd.dat,
snm_read_rev.dat, snm_hold_fwd.dat, snm_hold_rev.dat) and print the read and hold
static noise margins in volts. Lobe a is the upper-left lobe, around the state with
Q low, and lobe b the lower-right one, around Q high. The SNM is the smaller lobe.
RUNDIR defaults to $SIGNOFF_DIR, then to the current folder."""

NCURVE_HELP = """\
Read the N-curve that the ncurve bench writes in RUNDIR (ncurve.dat, the current
injected into Q against Q) and print SVNM and WTV in volts and SINM and WTI in
microamperes. SINM is the largest current injected into Q between the stable point
with Q low and the metastable point, and WTI the largest current drawn from Q
between the metastable point and the stable point with Q high, both positive.
RUNDIR defaults to $SIGNOFF_DIR, then to the current folder."""

HOLD_HELP = """\
Read the hold butterflies that the hold bench writes in RUNDIR, one pair a supply
(hold_MILLIVOLTSmv_fwd.dat and hold_MILLIVOLTSmv_rev.dat), and print the number of
supplies, the lowest supply in volts from which both lobes exist at every higher
supply, and the hold SNM in volts at the highest supply. A cell that has lost a
state, whose stable point is missing or splits the nodes by half the supply or
less, has both lobes 0 V. RUNDIR defaults to $SIGNOFF_DIR, then to the current folder."""


def snm(rundir: Path) -> list[tuple[str, float]]:
    if not rundir.is_dir():
        raise CurveError(f"{rundir}: run folder not found")
    lobes = {}
    for bias in BIASES:
        forward = read_sweep(rundir / f"snm_{bias}_fwd.dat")
        reverse = read_sweep(rundir / f"snm_{bias}_rev.dat")
        try:
            lobes[bias] = butterfly_lobes(forward, reverse)
        except CurveError as error:
            raise CurveError(f"{rundir / f'snm_{bias}_*.dat'}: {bias} butterfly: {error}") from None
    figures = [(f"{bias}_snm_v", lobes[bias].snm) for bias in BIASES]
    for bias in BIASES:
        figures.append((f"{bias}_snm_lobe_a_v", lobes[bias].a))
        figures.append((f"{bias}_snm_lobe_b_v", lobes[bias].b))
    return figures


def ncurve(rundir: Path) -> list[tuple[str, float]]:
    if not rundir.is_dir():
        raise CurveError(f"{rundir}: run folder not found")
    path = rundir / "ncurve.dat"
    sweep = read_sweep(path)
    try:
        curve = ncurve_figures(sweep)
    except CurveError as error:
        raise CurveError(f"{path}: {error}") from None
    return [("svnm_v", curve.svnm), ("sinm_ua", curve.sinm * 1e6), ("wtv_v", curve.wtv), ("wti_ua", curve.wti * 1e6)]


def hold(rundir: Path) -> list[tuple[str, float]]:
    lobes = read_hold(rundir)
    supplies = sorted(lobes)
    both = None
    for millivolts in reversed(supplies):
        if min(lobes[millivolts].a, lobes[millivolts].b) <= 0:
            break
        both = millivolts
    if both is None:
        raise CurveError(f"{rundir}: the cell does not hold both states at {supplies[-1]} mV, the highest supply")
    return [("hold_points", len(supplies)), ("hold_both_lobes_v", both / 1000),
            ("hold_snm_top_v", lobes[supplies[-1]].snm)]


PATTERN_HELP = """\
Read the waves that the pattern bench writes in RUNDIR (pattern_tran.dat, the bit
lines of the transient, and pattern_dc0.dat and pattern_dc1.dat, the storage nodes
at the DC point at Vret after each pass's standby) and print bit_errors,
bits_checked, the errors of the reads and of the DC points apart (read_errors,
dc_errors), the cells with any error and with a wrong read (cells_lost,
cells_lost_read), and the least read split and least storage-node split at Vret
in the stored sense (read_split_min_mv, hold_split_min_mv). A bit reads right
when the split of its bit lines at the strobe is at least 100 mV in the stored
sense.
Each cell whose nodes split by less than half of Vret in the stored sense at a DC
point counts as one more error. The wrong bits go to standard error. RUNDIR
defaults to $SIGNOFF_DIR, then to the current folder."""


def pattern(rundir: Path) -> list[tuple[str, float]]:
    """The figures alone, for CACE's script and the own engine, which run it in their own process."""
    return pattern_count(rundir)[0]


def pattern_command(rundir: Path) -> list[tuple[str, float]]:
    figures, wrong = pattern_count(rundir)
    for line in wrong:
        print(f"pattern: {line}", file=sys.stderr)
    return figures


def pattern_count(rundir: Path) -> tuple[list[tuple[str, float]], list[str]]:
    if not rundir.is_dir():
        raise CurveError(f"{rundir}: run folder not found")
    try:
        reads = array_pattern.read_errors(rundir / "pattern_tran.dat")
        points = array_pattern.Count()
        for passage in range(array_pattern.PASSES):
            points.add(array_pattern.dc_errors(rundir / f"pattern_dc{passage}.dat", passage))
    except array_pattern.PatternError as error:
        raise CurveError(str(error)) from None
    # The least splits are analog figures beside the counts, which show what
    # mismatch does to the margins when every count stays at zero.
    figures = [("bit_errors", reads.errors + points.errors), ("bits_checked", reads.checked),
               ("read_errors", reads.errors), ("dc_errors", points.errors),
               ("cells_lost", len(reads.cells | points.cells)), ("cells_lost_read", len(reads.cells)),
               ("read_split_min_mv", reads.least * 1000), ("hold_split_min_mv", points.least * 1000)]
    return figures, reads.wrong + points.wrong


COMMANDS = {"snm": snm, "ncurve": ncurve, "hold": hold, "pattern": pattern_command}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ligret.post")
    commands = parser.add_subparsers(dest="command", required=True)
    snm_parser = commands.add_parser("snm", help="static noise margins from butterfly curves", description=SNM_HELP)
    snm_parser.add_argument("rundir", nargs="?", type=Path, metavar="RUNDIR")
    ncurve_parser = commands.add_parser("ncurve", help="SVNM, SINM, WTV and WTI from the N-curve",
                                        description=NCURVE_HELP)
    ncurve_parser.add_argument("rundir", nargs="?", type=Path, metavar="RUNDIR")
    hold_parser = commands.add_parser("hold", help="hold lobes against supply from the hold butterflies",
                                      description=HOLD_HELP)
    hold_parser.add_argument("rundir", nargs="?", type=Path, metavar="RUNDIR")
    pattern_parser = commands.add_parser("pattern", help="bit errors of the array's pattern and retention test",
                                         description=PATTERN_HELP)
    pattern_parser.add_argument("rundir", nargs="?", type=Path, metavar="RUNDIR")
    arguments = parser.parse_args(argv)

    rundir = arguments.rundir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = COMMANDS[arguments.command](rundir)
    except CurveError as error:
        print(f"{arguments.command}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
