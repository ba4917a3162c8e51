import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ligret import bench as benches
from ligret import datasheet as datasheets
from ligret import engine as engines
from ligret import pool

# The narrowest device of the cell, and the grid of the layout.
MIN_WIDTH_UM = 0.42
GRID_UM = 0.005
MIN_LENGTH_UM = 0.15
PULL_UP_LENGTH_UM = 0.30
CELL_LENGTH_UM = 0.30
DEFAULT_RATIO = "1.5:2.5:0.5"
DEFAULT_WPD = "0.42:1.26:0.42"
DEFAULT_PULL_UP = "0.5:1.0:0.5"
# A range without a step gives its ends and its middle.
POINTS_WITHOUT_STEP = 3
MAX_POINTS = 200
BENCHES = ("snm", "wm", "leak", "ncurve")
DEVICES = {"PD": "pd", "PG": "pg", "PU": "pu"}
NO_BIN = "could not find a valid modelname"


class BadInput(benches.BadInput):
    pass


def parse_range(text: str, option: str) -> list[float]:
    parts = text.split(":")
    if not 2 <= len(parts) <= 3:
        raise BadInput(f"{option} {text}: give LO:HI or LO:HI:STEP")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise BadInput(f"{option} {text}: give LO:HI or LO:HI:STEP in numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise BadInput(f"{option} {text}: give finite numbers")
    low, high = values[:2]
    if low > high:
        raise BadInput(f"{option} {text}: the range is reversed (LO above HI)")
    if len(values) == 3:
        step = values[2]
        if step <= 0:
            raise BadInput(f"{option} {text}: the step must be above 0")
        count = math.floor((high - low) / step + 1e-9) + 1
    else:
        count = 1 if high == low else POINTS_WITHOUT_STEP
        step = (high - low) / (count - 1) if count > 1 else 0.0
    if count > MAX_POINTS:
        raise BadInput(f"{option} {text}: {count} values, where at most {MAX_POINTS} run")
    return [round(low + index * step, 6) for index in range(count)]


def on_grid(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class Point:
    index: int
    ratio: float
    wpd: float
    pull_up: float
    length: float
    sizes: dict = field(hash=False, compare=False)

    @property
    def label(self) -> str:
        return f"ratio {self.ratio:g}, wpd {self.wpd:g} um, pull-up {self.pull_up:g}"

    def drawn(self, device: str) -> float:
        return self.sizes[f"{device}_w"] / self.sizes[f"{device}_l"]

    @property
    def drawn_ratio(self) -> float:
        return self.drawn("pd") / self.drawn("pg")

    @property
    def drawn_pull_up(self) -> float:
        return self.drawn("pu") / self.drawn("pg")


def sizes(ratio: float, wpd: float, pull_up: float, length: float) -> dict:
    """Device sizes in um for cell ratio RATIO and pull-up ratio PULL_UP, both of W/L over the access device's."""
    access = wpd / length / ratio
    pg_w, pg_l = wpd / ratio, length
    if on_grid(pg_w) < MIN_WIDTH_UM:
        pg_w, pg_l = MIN_WIDTH_UM, MIN_WIDTH_UM / access
    target = pull_up * access
    pu_w, pu_l = target * PULL_UP_LENGTH_UM, PULL_UP_LENGTH_UM
    if on_grid(pu_w) < MIN_WIDTH_UM:
        pu_w, pu_l = MIN_WIDTH_UM, MIN_WIDTH_UM / target
    return {"pd_w": on_grid(wpd), "pd_l": on_grid(length), "pg_w": on_grid(pg_w), "pg_l": on_grid(pg_l),
            "pu_w": on_grid(pu_w), "pu_l": on_grid(pu_l)}


def grid(ratios, widths, pull_ups, length: float) -> list[Point]:
    if length < MIN_LENGTH_UM or abs(on_grid(length) - length) > 1e-9:
        raise BadInput(f"--length {length:g}: the nfet length must be at least {MIN_LENGTH_UM} um on the "
                       f"{GRID_UM * 1000:g} nm grid")
    for width in widths:
        if width < MIN_WIDTH_UM:
            raise BadInput(f"--wpd: a width of {width:g} um is under the {MIN_WIDTH_UM} um of the narrowest device")
        if abs(on_grid(width) - width) > 1e-9:
            raise BadInput(f"--wpd: {width:g} um is off the {GRID_UM * 1000:g} nm grid")
    for option, values in (("--ratio", ratios), ("--pu", pull_ups)):
        if min(values) <= 0:
            raise BadInput(f"{option}: ratios must be above 0")
    points = []
    for ratio in ratios:
        for width in widths:
            for pull_up in pull_ups:
                points.append(Point(len(points) + 1, ratio, width, pull_up, length,
                                    sizes(ratio, width, pull_up, length)))
    return points


# POINT VIEWS
def schematic_with(text: str, point_sizes: dict) -> str:
    """The cell schematic with each device's W and L set from POINT_SIZES."""
    def device(match):
        prefix = DEVICES[match.group(2)]
        return f"{match.group(1)}W={point_sizes[prefix + '_w']:g}\nL={point_sizes[prefix + '_l']:g}\n"

    result, count = re.subn(r"(\{name=(PU|PD|PG)\d\n)W=[^\n]*\nL=[^\n]*\n", device, text)
    if count != 6:
        raise engines.EngineError(f"the cell schematic holds {count} sized devices, where the sweep sizes 6")
    return result


def stage_point(project: Path, block: str, point: Point, folder: Path) -> datasheets.Datasheet:
    """A copy of the block whose schematic carries the point's sizes."""
    source = project / "blocks" / block
    target = folder / "blocks" / block
    if target.exists():
        shutil.rmtree(target)
    for name in ("xschem", "cace", "layout"):
        shutil.copytree(source / name, target / name)
    # The leak bench includes Vret from the rail's folder beside the block.
    vret = project / "blocks" / "stbyrail" / "vret.spice"
    if vret.is_file():
        (folder / "blocks" / "stbyrail").mkdir(parents=True, exist_ok=True)
        shutil.copy(vret, folder / "blocks" / "stbyrail" / "vret.spice")
    schematic = target / "xschem" / f"{block}.sch"
    schematic.write_text(schematic_with(schematic.read_text(), point.sizes))
    return datasheets.parse(target / "cace" / f"{block}.yaml", block)


def model_bins(point: Point, folder: Path) -> str | None:
    """None when ngspice finds a model bin for every device of the point, else the reason."""
    library = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / \
        "sky130.lib.spice"
    lines = ["* model bins of one grid point", f".lib {library} tt"]
    nodes = {"pd": ("d1 g1 0 0", "nfet"), "pg": ("d2 g2 0 0", "nfet"), "pu": ("d3 g3 v v", "pfet")}
    for device, (pins, kind) in nodes.items():
        lines.append(f"x{device} {pins} sky130_fd_pr__{kind}_01v8 W={point.sizes[device + '_w']:g} "
                     f"L={point.sizes[device + '_l']:g}")
    lines += ["v v 0 1.8", "vd1 d1 0 0.9", "vd2 d2 0 0.9", "vd3 d3 0 0.9", "vg1 g1 0 0.9", "vg2 g2 0 0.9",
              "vg3 g3 0 0.9", ".control", "op", "echo bins_done", ".endc", ".end"]
    text, _ = engines.expand_libraries("\n".join(lines) + "\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bins.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "bins.out").write_text(output)
    if NO_BIN in output:
        found = sorted(set(re.findall(r"m\.x(pd|pg|pu)\.", output)))
        named = ", ".join(f"{device} W={point.sizes[device + '_w']:g} L={point.sizes[device + '_l']:g} um"
                          for device in found)
        return f"no model bin for {named or 'a device'}"
    if result.returncode != 0 or "bins_done" not in result.stdout:
        raise engines.EngineError(f"the model-bin check of point {point.index} did not run (exit "
                                  f"{result.returncode}, log {folder / 'bins.out'})")
    return None


# REQUEST
@dataclass(frozen=True)
class Request:
    block: str
    ratio: str
    wpd: str
    pull_up: str
    length: float
    corners: tuple[str, ...]
    engine: str | None
    workers: int


@dataclass
class PointResult:
    point: Point
    sheet: datasheets.Datasheet | None = None
    area_um2: float | None = None
    drc_count: int | None = None
    reasons: list = field(default_factory=list)
    outcomes: dict = field(default_factory=dict)
    error: str | None = None

    @property
    def feasible(self) -> bool:
        return not self.reasons and self.error is None


def run_id(request: Request, corners, engine_name: str) -> str:
    def span(values):
        return f"{values[0]:g}-{values[-1]:g}x{len(values)}"
    return "-".join(["size", request.block, "r" + span(parse_range(request.ratio, "--ratio")),
                     "w" + span(parse_range(request.wpd, "--wpd")), "p" + span(parse_range(request.pull_up, "--pu")),
                     f"l{request.length:g}", "+".join(corners), engine_name])


def prepare(project: Path, request: Request):
    ratios = parse_range(request.ratio, "--ratio")
    widths = parse_range(request.wpd, "--wpd")
    pull_ups = parse_range(request.pull_up, "--pu")
    points = grid(ratios, widths, pull_ups, request.length)
    if request.workers < 1:
        raise BadInput(f"--jobs {request.workers}: at least one worker")
    benches.require(("ngspice", "xschem", "magic"))
    try:
        sheet = datasheets.load(project, request.block)
        for name in BENCHES:
            sheet.bench(name)
    except datasheets.DatasheetError as error:
        raise BadInput(str(error)) from None
    if "area" not in sheet.benches or not sheet.benches["area"].rows:
        raise BadInput(f"{sheet.path}: no area row")
    corners = request.corners or sheet.benches["snm"].corners
    unknown = [corner for corner in corners if corner not in sheet.benches["snm"].corners]
    if unknown:
        raise BadInput(f"unknown corner {', '.join(unknown)}: {request.block} runs at "
                       f"{', '.join(sheet.benches['snm'].corners)}")
    engine_name, engine_line = benches.engine_choice(request.engine)
    return sheet, points, tuple(corners), engine_name, engine_line


def current_point(project: Path, block: str, points: list[Point]) -> int | None:
    """The point whose sizes are the block's params.tcl, if the grid holds it."""
    params = {}
    for line in (project / "blocks" / block / "params.tcl").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set":
            params[words[1]] = float(words[2])
    for point in points:
        if all(abs(point.sizes[name] - params.get(name, -1)) < 1e-9 for name in point.sizes):
            return point.index
    return None


def engine_for(name: str, line: str, sheet, bench):
    if name == "own":
        return engines.OwnEngine(sheet, bench, line.removeprefix("engine: own (").removesuffix(")"))
    return engines.CaceEngine(sheet, bench, line.removeprefix("engine: cace "))


def draw_point(project: Path, block: str, result: PointResult, folder: Path, area_row) -> PointResult:
    from ligret import layout

    point = result.point
    try:
        result.sheet = stage_point(project, block, point, folder)
        bins = model_bins(point, folder / "bins")
        if bins:
            result.reasons.append(bins)
        drawn = layout.draw(point.sizes, folder / "layout",
                            script=folder / "blocks" / block / "layout" / f"{block}.tcl")
        result.area_um2, result.drc_count = drawn.area_um2, drawn.drc_count
        if drawn.drc_count:
            result.reasons.append(f"{drawn.drc_count} Magic DRC errors")
        if not area_row.met_by(drawn.area_um2):
            result.reasons.append(f"area {drawn.area_um2:.4f} um2, {area_row.limit_text()}")
    except (engines.EngineError, datasheets.DatasheetError, layout.LayoutError, subprocess.TimeoutExpired) as error:
        result.error = f"{type(error).__name__}: {error}"
    return result


def run_benches(result: PointResult, corners, engine_name: str, engine_line: str, vdd: float, temperature: float,
                tick):
    """Tasks for the pool: each bench of the point at every corner."""
    tasks = []
    for name in BENCHES:
        bench = result.sheet.bench(name)
        jobs = engines.make_jobs(corners, vdd, temperature, None, 1)

        def task(folder, bench=bench, jobs=jobs):
            engine = engine_for(engine_name, engine_line, result.sheet, bench)
            where = folder / f"point-{result.point.index}" / bench.name
            try:
                engine.prepare(where)
            except engines.EngineError as error:
                outcomes = [engines.Outcome(job, error=str(error), folder=where) for job in jobs]
                for _ in jobs:
                    tick()
            else:
                outcomes = engine.run_chunk(jobs, where, tick)
            result.outcomes[bench.name] = outcomes
            return engine.notes

        tasks.append(task)
    return tasks


# RUN
def run(project: Path, request: Request, out=print) -> int:
    sheet, points, corners, engine_name, engine_line = prepare(project, request)
    identifier = run_id(request, corners, engine_name)
    scratch = project / "build" / "runs" / identifier
    if scratch.exists():
        shutil.rmtree(scratch)
    workers = min(request.workers, pool.cores())
    area_row = sheet.benches["area"].rows[0]
    vdd = benches._typical(sheet, "vdd")
    temperature = benches._typical(sheet, "temperature")

    drawing = pool.Progress(f"ligret size {request.block}: drawing", len(points))
    results = [PointResult(point) for point in points]

    def draw(result):
        def task(folder):
            drawn = draw_point(project, request.block, result, folder / f"point-{result.point.index}", area_row)
            drawing.tick()
            return drawn
        return task

    pool.run_tasks([draw(result) for result in results], scratch / "points", workers)
    feasible = [result for result in results if result.feasible]
    if not feasible and any(result.error for result in results):
        for result in results:
            if result.error:
                print(f"ligret size: failed: point {result.point.index} ({result.point.label}): {result.error}",
                      file=sys.stderr)
        return 1
    if not feasible:
        reasons = "; ".join(f"point {result.point.index}: {result.error or ', '.join(result.reasons)}"
                            for result in results[:3])
        more = f" and {len(results) - 3} more" if len(results) > 3 else ""
        raise BadInput(f"no feasible point in the grid ({reasons}{more})")

    total = len(feasible) * len(BENCHES) * len(corners)
    progress = pool.Progress(f"ligret size {request.block}", total)
    tasks = [task for result in feasible
             for task in run_benches(result, corners, engine_name, engine_line, vdd, temperature, progress.tick)]
    notes = []
    for task_notes in pool.run_tasks(tasks, scratch / "benches", workers):
        notes += [note for note in task_notes if note not in notes]

    marked = current_point(project, request.block, points)
    lines, report, rows = summarise(sheet, results, corners, engine_line, notes, marked, identifier)
    problems = plots(scratch / "plots", sheet, results, corners, marked)
    if problems:
        report["plot_problems"] = problems
        lines[-1:-1] = [f"failed: plot {problem}" for problem in problems]
    benches.publish(project / "runs", identifier, lines[0], rows, report, lines, scratch / "plots")
    for line in lines:
        out(line)
    return 1 if report["failed"] or problems else 0


def figure_names(sheet) -> list[str]:
    return [name for bench in BENCHES for name in sheet.bench(bench).figures]


def figures_at(result: PointResult, corner: str) -> tuple[dict, list[str]]:
    figures, errors = {}, []
    for bench, outcomes in result.outcomes.items():
        for outcome in outcomes:
            if outcome.job.corner != corner:
                continue
            if outcome.error:
                errors.append(f"{bench}: {outcome.error}")
            else:
                figures.update(outcome.figures)
    return figures, errors


# Vret comes from the present cell's floor, so a grid point is not judged on it.
PRESENT_CELL_ONLY = {"leak_ratio"}


def cell_rows(sheet) -> list:
    rows = [row for name in BENCHES for row in sheet.benches[name].rows if row.name not in PRESENT_CELL_ONLY]
    return rows + list(sheet.benches["area"].rows)


def verdicts(sheet, result: PointResult, corners) -> list[dict]:
    """Each cell row of the point: its worst figure over the corners run and whether it is met."""
    found = []
    for row in cell_rows(sheet):
        if row.figure.endswith("area_um2"):
            values = [(result.area_um2, "")]
        else:
            values = []
            for corner in corners:
                if row.corners is not None and corner not in row.corners:
                    continue
                figures, _ = figures_at(result, corner)
                if row.bench_figure in figures:
                    values.append((figures[row.bench_figure], corner))
        if not values or any(value is None for value, _ in values):
            found.append({"row": row.name, "verdict": "not judged"})
            continue
        pick = min if row.min is not None and row.max is None else max
        value, corner = pick(values, key=lambda item: item[0])
        found.append({"row": row.name, "figure": value, "unit": row.unit, "corner": corner,
                      "verdict": "met" if row.met_by(value) else "unmet"})
    return found


def worst_corner(result: PointResult, corners) -> str | None:
    """The corner of the least read SNM."""
    snm = []
    for corner in corners:
        figures, _ = figures_at(result, corner)
        if "read_snm_v" in figures:
            snm.append((figures["read_snm_v"], corner))
    return min(snm)[1] if snm else None


# REPORT
POINT_COLUMNS = ["point", "ratio", "wpd_um", "pull_up", "length_um", "pd_w_um", "pd_l_um", "pg_w_um", "pg_l_um",
                 "pu_w_um", "pu_l_um", "drawn_ratio", "drawn_pull_up", "area_um2", "drc_errors", "feasible", "reason"]


def point_values(result: PointResult) -> list:
    point = result.point
    return [point.index, point.ratio, point.wpd, point.pull_up, point.length,
            *[point.sizes[name] for name in ("pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l")],
            round(point.drawn_ratio, 4), round(point.drawn_pull_up, 4), result.area_um2, result.drc_count,
            "yes" if result.feasible else "no", result.error or "; ".join(result.reasons)]


def summarise(sheet, results, corners, engine_line: str, notes, marked, identifier: str):
    names = figure_names(sheet)
    header = POINT_COLUMNS + ["corner"] + [f"{name} [{benches.unit_of(name)}]" for name in names] + ["error"]
    rows, points, lines = [header], [], [engine_line] + [f"models: {note}" for note in notes]
    meeting = []
    for result in results:
        entry = {name: value for name, value in zip(POINT_COLUMNS, point_values(result))}
        entry["corners"] = {}
        if not result.feasible:
            rows.append(point_values(result) + [""] * (len(names) + 1) + [result.error or ""])
            if result.error:
                lines.append(f"failed: point {result.point.index} ({result.point.label}): {result.error}")
            else:
                lines.append(f"point {result.point.index} ({result.point.label}): infeasible, "
                             f"{'; '.join(result.reasons)}")
            points.append(entry)
            continue
        for corner in corners:
            figures, errors = figures_at(result, corner)
            rows.append(point_values(result) + [corner] + [benches.number(figures.get(name)) for name in names] +
                        ["; ".join(errors)])
            entry["corners"][corner] = {
                "figures": {name: {"value": figures[name], "unit": benches.unit_of(name)}
                            for name in names if name in figures},
                "errors": errors}
            for error in errors:
                lines.append(f"failed: point {result.point.index} at {corner}: {error}")
        entry["rows"] = verdicts(sheet, result, corners)
        entry["worst_corner"] = worst_corner(result, corners)
        if all(verdict["verdict"] == "met" for verdict in entry["rows"]):
            meeting.append((result, entry))
        points.append(entry)
    lines += table(sheet, meeting, corners, marked)
    failed = sum(len(entry["corners"][corner]["errors"]) for entry in points for corner in entry["corners"])
    failed += sum(1 for result in results if result.error)
    infeasible = sum(1 for result in results if not result.feasible)
    lines.append(f"points: {len(results)}, infeasible: {infeasible}, meeting every cell row: {len(meeting)}, "
                 f"failed runs: {failed}, report: runs/{identifier}/")
    report = {"engine": engine_line.removeprefix("engine: "), "models": notes, "corners": list(corners),
              "rows_judged": [row.name for row in cell_rows(sheet)], "current_point": marked,
              "points": points, "failed": failed}
    return lines, report, rows


def table(sheet, meeting, corners, marked) -> list[str]:
    judged = ", ".join(row.name for row in cell_rows(sheet))
    lines = [f"Points that meet every cell row ({judged}) at {', '.join(corners)}; the DRV rows need "
             f"ligret drv. * marks the present sizes."]
    if not meeting:
        return lines + ["  none"]
    lines.append(f"  {'':1} {'point':>5} {'ratio':>5} {'wpd':>5} {'pu':>4} {'read SNM':>9} {'write':>7} "
                 f"{'leak tt':>8} {'area':>7}")
    for result, entry in meeting:
        rows = {verdict["row"]: verdict for verdict in entry["rows"]}
        point = result.point
        star = "*" if point.index == marked else ""

        def value(name, scale=1.0, digits=3):
            return f"{rows[name]['figure'] * scale:.{digits}f}" if "figure" in rows.get(name, {}) else "-"

        lines.append(f"  {star:1} {point.index:>5} {point.ratio:>5g} {point.wpd:>5g} {point.pull_up:>4g} "
                     f"{value('read_snm'):>7} V {value('write_margin'):>5} V {value('leakage', digits=2):>5} pA "
                     f"{value('area', digits=2):>4} um2")
    return lines


# PLOTS
NCURVE_FILE = "ncurve.dat"


def outcome_at(result: PointResult, bench: str, corner: str):
    for outcome in result.outcomes.get(bench, []):
        if outcome.job.corner == corner and outcome.error is None:
            return outcome
    return None


def plots(folder: Path, sheet, results, corners, marked) -> list[str]:
    """PNG plots of each feasible point at its worst corner and the map over the grid; problems as text."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from ligret.curves import CurveError, read_sweep

    folder.mkdir(parents=True, exist_ok=True)
    problems = []
    for result in results:
        if not result.feasible:
            continue
        corner = worst_corner(result, corners)
        snm = outcome_at(result, "snm", corner) if corner else None
        ncurve = outcome_at(result, "ncurve", corner) if corner else None
        if snm is None or ncurve is None:
            problems.append(f"point {result.point.index}: no snm and ncurve run to plot")
            continue
        figure, axes = plt.subplots(1, 3, figsize=(13, 4.2))
        try:
            for axis, bias in zip(axes[:2], ("read", "hold")):
                q, qb = read_sweep(snm.folder / f"snm_{bias}_fwd.dat")
                qb_rev, q_rev = read_sweep(snm.folder / f"snm_{bias}_rev.dat")
                axis.plot(q, qb, label="QB against forced Q")
                axis.plot(q_rev, qb_rev, label="Q against forced QB")
                axis.set(xlabel="Q (V)", ylabel="QB (V)", title=f"{bias} butterfly, {corner}", aspect="equal")
                axis.legend(fontsize=7)
            voltage, current = read_sweep(ncurve.folder / NCURVE_FILE)
            axes[2].plot(voltage, current * 1e6)
            axes[2].axhline(0, color="grey", linewidth=0.5)
            axes[2].set(xlabel="Q (V)", ylabel="current into Q (uA)", title=f"N-curve, {corner}")
        except CurveError as error:
            problems.append(f"point {result.point.index}: {error}")
            plt.close(figure)
            continue
        star = ", present sizes" if result.point.index == marked else ""
        figure.suptitle(f"point {result.point.index}: {result.point.label}{star}")
        figure.tight_layout()
        figure.savefig(folder / f"point-{result.point.index}.png", dpi=90)
        plt.close(figure)
    problems += map_plot(folder / "map.png", sheet, results, corners, marked, plt)
    return problems


def map_plot(path: Path, sheet, results, corners, marked, plt) -> list[str]:
    panels = (("read_snm", "read SNM, worst corner (V)"), ("write_margin", "write margin, worst corner (V)"),
              ("leakage", "leakage at tt (pA)"), ("area", "area (um2)"))
    rows = {row.name: row for row in cell_rows(sheet)}
    figure, axes = plt.subplots(2, 2, figsize=(11, 8))
    series = {}
    for result in results:
        if not result.feasible:
            continue
        verdict = {item["row"]: item for item in verdicts(sheet, result, corners)}
        key = (result.point.wpd, result.point.pull_up)
        for name, _ in panels:
            if "figure" in verdict.get(name, {}):
                series.setdefault((name, key), []).append((result.point.ratio, verdict[name]["figure"],
                                                           result.point.index == marked))
    if not series:
        plt.close(figure)
        return ["map: no feasible point with figures"]
    for axis, (name, title) in zip(axes.flat, panels):
        for (panel, (wpd, pull_up)), values in sorted(series.items()):
            if panel != name:
                continue
            values.sort()
            axis.plot([value[0] for value in values], [value[1] for value in values], marker="o",
                      linestyle="-" if pull_up == max(key[1] for _, key in series) else "--",
                      label=f"wpd {wpd:g} um, pull-up {pull_up:g}")
            for ratio, value, current in values:
                if current:
                    axis.plot([ratio], [value], marker="*", markersize=16, color="black", linestyle="none")
        for row_name, row in rows.items():
            if row.bench_figure != rows[name].bench_figure and row.name != name:
                continue
            for limit in (row.min, row.max):
                if limit is not None:
                    axis.axhline(limit, color="red", linestyle=":", linewidth=1)
                    axis.annotate(f"{row.name} {limit:g} {row.unit}", (0.01, limit), xycoords=("axes fraction", "data"),
                                  fontsize=7, color="red", va="bottom")
        axis.set(xlabel="cell ratio (W/L pull-down over W/L access)", title=title)
        if name == "leakage":
            axis.set_yscale("log")
    axes.flat[0].legend(fontsize=7)
    figure.suptitle("ligret size: worst figure over the corners run; * marks the present sizes")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return []
