"""The array's counted fraction of lost cells against the cell's p(v)."""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CELLS = 256
CONFIDENCE = 0.95
STEPS = 200


class ArrayPvError(ValueError):
    pass


# BINOMIAL INTERVAL
def binomial_tail_at_most(count: int, total: int, p: float) -> float:
    """P(X <= count) for X ~ Binomial(total, p), summed in logs."""
    if p <= 0:
        return 1.0
    if p >= 1:
        return 1.0 if count >= total else 0.0
    logs = [math.lgamma(total + 1) - math.lgamma(k + 1) - math.lgamma(total - k + 1)
            + k * math.log(p) + (total - k) * math.log1p(-p) for k in range(count + 1)]
    top = max(logs)
    return min(1.0, math.exp(top) * sum(math.exp(value - top) for value in logs))


def _solve(function, target: float) -> float:
    """The p in 0 to 1 where the falling FUNCTION(p) crosses TARGET, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(STEPS):
        middle = (low + high) / 2
        if function(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interval(count: int, total: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """The two-sided Clopper-Pearson interval of a binomial fraction COUNT of TOTAL."""
    if isinstance(count, bool) or isinstance(total, bool) or not isinstance(count, int) or not isinstance(total, int):
        raise ArrayPvError(f"count {count!r} and total {total!r} must be whole numbers")
    if total < 1 or not 0 <= count <= total:
        raise ArrayPvError(f"count {count} of {total}: a count from 0 to a total of at least 1")
    if not 0 < confidence < 1:
        raise ArrayPvError(f"confidence {confidence}: between 0 and 1")
    tail = (1 - confidence) / 2
    # The lower end is where P(X >= count) = tail, the upper where P(X <= count) = tail.
    lower = 0.0 if count == 0 else _solve(lambda p: binomial_tail_at_most(count - 1, total, p), 1 - tail)
    upper = 1.0 if count == total else _solve(lambda p: binomial_tail_at_most(count, total, p), tail)
    return lower, upper


# RUNS
@dataclass(frozen=True)
class Supply:
    """The array's lost cells at one standby supply, over the runs of one or more bench runs."""

    supply_mv: int
    runs: int
    cells: int
    lost: int

    @property
    def fraction(self) -> float:
        return self.lost / self.cells


def _json(folder: Path) -> dict:
    path = folder / "results.json"
    if not path.is_file():
        raise ArrayPvError(f"{folder}: no results.json")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ArrayPvError(f"{path}: not readable JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(report, dict):
        raise ArrayPvError(f"{path}: not a report")
    return report


FIGURES = ("cells_lost", "cells_lost_read")


def array_runs(folders, corner: str, temperature: float, figure: str = "cells_lost") -> list[Supply]:
    """The lost cells (FIGURE) of each standby supply, summed over the bench runs in FOLDERS."""
    if figure not in FIGURES:
        raise ArrayPvError(f"figure {figure}: one of {', '.join(FIGURES)}")
    found: dict[int, list[int]] = {}
    for folder in folders:
        report = _json(folder)
        where = folder / "results.json"
        if report.get("block") != "array16x16" or report.get("bench") != "pattern":
            raise ArrayPvError(f"{where}: not a run of array16x16 pattern")
        if not report.get("mc"):
            raise ArrayPvError(f"{where}: a run without mismatch counts no spread of cells")
        try:
            supply = int((report.get("at") or {})["standby_supply"])
        except (KeyError, TypeError, ValueError):
            raise ArrayPvError(f"{where}: no whole standby_supply in mV (ligret bench ... --at standby_supply=MV)")
        if supply <= 0:
            raise ArrayPvError(f"{where}: standby_supply {supply} mV is Vret's, not a supply of the sweep")
        results = report.get("results")
        if not isinstance(results, list) or not results:
            raise ArrayPvError(f"{where}: no runs")
        for result in results:
            if result.get("corner") != corner or result.get("temperature") != temperature:
                raise ArrayPvError(f"{where}: run {result.get('run')} at {result.get('corner')} and "
                                   f"{result.get('temperature')} C, not {corner} and {temperature:g} C")
            if result.get("error"):
                raise ArrayPvError(f"{where}: run {result.get('run')} failed: {result['error']}")
            lost = (result.get("figures") or {}).get(figure)
            if not isinstance(lost, (int, float)) or lost != int(lost) or not 0 <= lost <= CELLS:
                raise ArrayPvError(f"{where}: run {result.get('run')} has no count {figure}")
            found.setdefault(supply, []).append(int(lost))
    return [Supply(supply, len(counts), CELLS * len(counts), sum(counts)) for supply, counts in sorted(found.items())]


def cell_pv(folder: Path, place: str) -> tuple[dict, dict]:
    """p(v) of PLACE and the counted fraction of its samples with DRV above v, by supply in mV."""
    report = _json(folder)
    floor = report.get("floor")
    where = folder / "results.json"
    if not isinstance(floor, dict) or not isinstance(floor.get("p"), dict) or place not in floor["p"]:
        raise ArrayPvError(f"{where}: no p(v) at {place}")
    if floor.get("place") != place:
        raise ArrayPvError(f"{where}: its counted fractions are those of {floor.get('place')}, not {place}")
    try:
        p = {int(mv): float(value) for mv, value in floor["p"][place].items()}
        counted = {int(mv): float(value) for mv, value in floor.get("counted_drv_above_v", {}).items()}
    except (AttributeError, TypeError, ValueError):
        raise ArrayPvError(f"{where}: p(v) at {place} is not numbers by supply") from None
    return p, counted


NETLISTS = ("schematic", "extracted")


def same_netlist(drv: Path, folders) -> str:
    """The netlist that the drv run and every bench run used, or ArrayPvError where they differ."""
    found = {}
    for folder in [drv, *folders]:
        netlist = _json(folder).get("netlist")
        if netlist not in NETLISTS:
            raise ArrayPvError(f"{folder / 'results.json'}: no netlist (one of {', '.join(NETLISTS)})")
        found.setdefault(netlist, folder.name)
    if len(found) > 1:
        raise ArrayPvError("the runs are on different netlists: " +
                           ", ".join(f"{netlist} in {name}" for netlist, name in found.items()))
    return next(iter(found))


@dataclass(frozen=True)
class Row:
    supply: Supply
    low: float
    high: float
    p: float
    counted: float

    @property
    def finding(self) -> str:
        if self.p < self.low:
            return "p(v) under the interval"
        if self.p > self.high:
            return "p(v) over the interval"
        return "p(v) inside"


def compare(supplies, p: dict, counted: dict) -> list[Row]:
    rows = []
    for supply in supplies:
        if supply.supply_mv not in p or supply.supply_mv not in counted:
            raise ArrayPvError(f"the drv run has no p(v) at {supply.supply_mv} mV")
        low, high = interval(supply.lost, supply.cells)
        rows.append(Row(supply, low, high, p[supply.supply_mv], counted[supply.supply_mv]))
    return rows


HEADER = ["supply_v", "runs", "cells", "lost", "fraction", "low_95", "high_95", "p_v", "counted_drv_above_v",
          "finding"]


def table(rows) -> list[list[str]]:
    return [[f"{row.supply.supply_mv / 1000:.3f}", str(row.supply.runs), str(row.supply.cells), str(row.supply.lost),
             f"{row.supply.fraction:.4g}", f"{row.low:.4g}", f"{row.high:.4g}", f"{row.p:.4g}", f"{row.counted:.4g}",
             row.finding] for row in rows]


HELP = """\
Compare the array's counted fraction of lost cells (cells_lost of the pattern
bench with mismatch, over ligret bench runs at --at standby_supply=MV) with the
cell's p(v) and the counted fraction of its samples with DRV above v, from a
ligret drv run at the same corner and temperature. Each fraction gets its
two-sided 95% Clopper-Pearson interval. The table goes to runs/NAME/."""


def main(argv=None) -> int:
    from ligret import bench

    parser = argparse.ArgumentParser(prog="python -m ligret.arraypv", description=HELP)
    parser.add_argument("--drv", required=True, metavar="RUNID", help="the ligret drv run in runs/")
    parser.add_argument("--place", default="sf@27", metavar="CORNER@TEMP", help="its place (default sf@27)")
    parser.add_argument("--figure", default="cells_lost", choices=FIGURES,
                        help="the count of lost cells: any error, or a wrong read alone (default cells_lost)")
    parser.add_argument("--name", help="the report's folder in runs/ (default arraypv-PLACE-FIGURE)")
    parser.add_argument("runs", nargs="+", metavar="RUNID", help="ligret bench runs of array16x16 pattern in runs/")
    arguments = parser.parse_args(argv)
    project = Path.cwd()
    corner, _, temperature = arguments.place.partition("@")
    try:
        supplies = array_runs([project / "runs" / run for run in arguments.runs], corner, float(temperature),
                              arguments.figure)
        p, counted = cell_pv(project / "runs" / arguments.drv, arguments.place)
        netlist = same_netlist(project / "runs" / arguments.drv, [project / "runs" / run for run in arguments.runs])
        rows = compare(supplies, p, counted)
    except (ArrayPvError, ValueError) as error:
        print(f"python -m ligret.arraypv: {error}", file=sys.stderr)
        return 2
    name = arguments.name or f"arraypv-{arguments.place}-{arguments.figure}"
    lines = [f"array16x16 lost cells ({arguments.figure}) against p(v) of {arguments.drv} at {arguments.place}, "
             f"{netlist} netlists",
             "  ".join(HEADER), *["  ".join(row) for row in table(rows)]]
    bench.publish(project / "runs", name, "arraypv", [HEADER, *table(rows)],
                  {"drv": arguments.drv, "runs": arguments.runs, "place": arguments.place, "figure": arguments.figure,
                   "netlist": netlist,
                   "rows": [dict(zip(HEADER, row)) for row in table(rows)]}, lines)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
