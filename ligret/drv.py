import argparse
import math
import os
import re
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path

from ligret import bench as benches
from ligret import datasheet as datasheets
from ligret import engine as engines
from ligret import pool

CORNERS = ("tt", "ss", "ff", "sf", "fs")
# The static DRV rises at cold, so the floor also takes these places.
TEMPERATURE_PLACES = "tt@-40,ss@-40,sf@-40,ff@125,fs@125"
TYPICAL_TEMPERATURE = 27.0
SEARCH_BOTTOM_V = 0.05
STATES = ("q0", "q1")
INTERVALS_S = (10e-6, 100e-6, 1e-3, 10e-3, 100e-3)
INTERVAL_SAMPLES = 3
DEFAULT_CELLS = 65536
BANK_LOSS = 0.001


class BadInput(benches.BadInput):
    pass


@dataclass(frozen=True)
class Place:
    corner: str
    temperature: float

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temperature:g} C"

    @property
    def key(self) -> str:
        return f"{self.corner}@{self.temperature:g}"


@dataclass(frozen=True)
class Request:
    block: str
    corners: tuple[str, ...]
    temperature_places: tuple[str, ...]
    mc: int
    seed: int
    netlist: str
    engine: str | None
    workers: int
    cells: int = DEFAULT_CELLS
    interval: bool = False
    tails: bool = False


def parse_places(text: str) -> tuple[str, ...]:
    items = tuple(item.strip() for item in text.split(",") if item.strip())
    for item in items:
        if not re.fullmatch(r"[a-z]+@-?\d+(\.\d+)?", item):
            raise BadInput(f"--temps {text}: give CORNER@TEMP items, as {TEMPERATURE_PLACES}")
    return items


# COMMAND LINE
def add_arguments(parser: argparse.ArgumentParser) -> None:
    """The arguments of ligret drv, for the command line and for a recorded command."""
    parser.add_argument("block", metavar="BLOCK", help="block name, as blocks/BLOCK (cell6t)")
    parser.add_argument("--corners", default=",".join(CORNERS), metavar="LIST",
                        help=f"corners at 27 C, comma-separated (default {','.join(CORNERS)})")
    parser.add_argument("--temps", default=TEMPERATURE_PLACES, metavar="LIST",
                        help=f"further places of the floor as CORNER@TEMP, or none (default {TEMPERATURE_PLACES})")
    parser.add_argument("--mc", type=int, default=40, metavar="N", help="mismatch samples per place (default 40)")
    parser.add_argument("--seed", type=int, default=1, metavar="S", help="seed of the sample set (default 1)")
    parser.add_argument("--netlist", default="schematic", choices=("schematic", "extracted"),
                        help="the cell's netlist (extracted: build/BLOCK/BLOCK.ext.spice from make extract)")
    parser.add_argument("--cells", type=int, default=DEFAULT_CELLS, metavar="N",
                        help=f"cells on the rail, for the floor's target (default {DEFAULT_CELLS})")
    parser.add_argument("--interval", action="store_true",
                        help="also run the transient DRV of a few samples at the worst corner against the standby interval")
    parser.add_argument("--tails", action="store_true",
                        help="print the counted tails beside the Gaussian ones (for make mc-long)")
    parser.add_argument("--engine", choices=("cace", "own"), help="force an engine (default: cace when it imports)")
    parser.add_argument("--jobs", type=int, default=0, metavar="N",
                        help="workers, one ngspice each (default and most: the cores this process may use)")


def request_of(arguments: argparse.Namespace) -> Request:
    temps = () if arguments.temps.strip().lower() == "none" else parse_places(arguments.temps)
    corners = tuple(item.strip() for item in arguments.corners.split(",") if item.strip())
    if not corners:
        raise BadInput("--corners: name at least one corner")
    return Request(arguments.block, corners, temps, arguments.mc, arguments.seed, arguments.netlist,
                   arguments.engine, arguments.jobs or pool.cores(), arguments.cells,
                   arguments.interval, arguments.tails)


class _CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise BadInput(message)


def parse_command(words: list[str], workers: int) -> Request:
    """The request of a recorded ligret drv command, run on WORKERS workers."""
    command = " ".join(words)
    if words[:2] != ["ligret", "drv"]:
        raise BadInput(f"the command {command!r} is no ligret drv command")
    parser = _CommandParser(prog="ligret drv", add_help=False)
    add_arguments(parser)
    try:
        request = request_of(parser.parse_args(words[2:]))
    except BadInput as error:
        raise BadInput(f"the command {command!r} does not parse ({error})") from None
    return replace(request, workers=workers, interval=False, tails=False)


def places_of(request: Request, known) -> tuple[list[Place], list[Place]]:
    """The places of the DRV distribution (the corners at 27 C) and the further places of the floor."""
    unknown = [corner for corner in request.corners if corner not in known]
    if unknown:
        raise BadInput(f"unknown corner {', '.join(unknown)}: {request.block} runs at {', '.join(known)}")
    main = [Place(corner, TYPICAL_TEMPERATURE) for corner in request.corners]
    extra = []
    for item in request.temperature_places:
        corner, _, temperature = item.partition("@")
        if corner not in known:
            raise BadInput(f"unknown corner {corner} in --temps: {request.block} runs at {', '.join(known)}")
        place = Place(corner, float(temperature))
        if place not in main and place not in extra:
            extra.append(place)
    return main, extra


@dataclass
class Plan:
    sheet: datasheets.Datasheet
    drv: datasheets.Bench
    hold: datasheets.Bench
    main: list
    extra: list
    engine_name: str
    engine_line: str
    cell: Path | None
    vdd: float


def prepare(project: Path, request: Request) -> Plan:
    if request.mc < 2:
        raise BadInput(f"--mc {request.mc}: a distribution needs at least 2 samples")
    if request.mc > engines.MAX_SAMPLES:
        raise BadInput(f"--mc {request.mc}: at most {engines.MAX_SAMPLES} samples")
    if request.seed < 1:
        raise BadInput(f"--seed {request.seed}: seeds start at 1")
    if request.workers < 1:
        raise BadInput(f"--jobs {request.workers}: at least one worker")
    if request.cells < 1:
        raise BadInput(f"--cells {request.cells}: at least one cell")
    benches.require(("ngspice", "xschem"))
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    if not os.environ.get("PDK_ROOT") or not (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise BadInput(f"no kit at {kit}: PDK_ROOT and PDK name the folder of the kit")
    try:
        sheet = datasheets.load(project, request.block)
        drv, hold = sheet.bench("drv"), sheet.bench("hold")
    except datasheets.DatasheetError as error:
        raise BadInput(str(error)) from None
    main, extra = places_of(request, drv.corners)
    cell = benches.netlist_cell(project, request.block, request.netlist, request.engine)
    name, line = benches.engine_choice(request.engine, benches.OWN_FOR_EXTRACTED if cell else None)
    return Plan(sheet, drv, hold, main, extra, name, line, cell, benches._typical(sheet, "vdd"))


def engine_for(plan: Plan, bench):
    if plan.engine_name == "own":
        return engines.OwnEngine(plan.sheet, bench, plan.engine_line.removeprefix("engine: own (")[:-1], plan.cell)
    return engines.CaceEngine(plan.sheet, bench, plan.engine_line.removeprefix("engine: cace "))


def run_id(request: Request, plan: Plan, what: str = "drv") -> str:
    places = "+".join(place.key for place in plan.main + plan.extra)
    parts = [what, request.block, places, request.netlist, plan.engine_name, f"mc{request.mc}", f"seed{request.seed}"]
    if request.cells != DEFAULT_CELLS:
        parts.append(f"cells{request.cells}")
    return "-".join(parts + [name for name, wanted in (("interval", request.interval), ("tails", request.tails))
                             if wanted])


def sample_jobs(places, mc: int, seed: int, vdd: float, start: int = 1, extra=()) -> list:
    jobs = []
    for place in places:
        jobs += engines.make_jobs((place.corner,), vdd, place.temperature, mc, seed, extra, start + len(jobs))
    return jobs


def run_benches(plan: Plan, scratch: Path, workers: int, groups, label: str) -> dict:
    """Run each (bench, jobs) group on the pool; outcomes by bench name, in job order."""
    total = sum(len(jobs) for _, jobs in groups)
    progress = pool.Progress(label, total)
    tasks, names = [], []
    for bench, jobs in groups:
        for number, chunk in enumerate(pool.chunks(jobs, workers), start=1):
            def task(folder, bench=bench, chunk=chunk, number=number):
                engine = engine_for(plan, bench)
                where = folder / f"{bench.name}-{number}"
                try:
                    engine.prepare(where)
                except engines.EngineError as error:
                    for _ in chunk:
                        progress.tick()
                    return [engines.Outcome(job, error=str(error), folder=where) for job in chunk], []
                return engine.run_chunk(chunk, where, progress.tick), engine.notes
            tasks.append(task)
            names.append(bench.name)
    outcomes, notes = {}, []
    for name, (found, task_notes) in zip(names, pool.run_tasks(tasks, scratch, workers)):
        outcomes.setdefault(name, []).extend(found)
        notes += [note for note in task_notes if note not in notes]
    for found in outcomes.values():
        found.sort(key=lambda outcome: outcome.job.index)
    return {"outcomes": outcomes, "notes": notes}


# DISTRIBUTION
SAMPLE_FIGURES = ("drv_static_q0_v", "drv_static_q1_v", "drv_tran_q0_v", "drv_tran_q1_v", "drv_q0_v", "drv_q1_v",
                  "drv_v", "drv_transients")


def distribution(outcomes, places) -> dict:
    """Per place: the sample DRVs and each state's, their statistics, and the states at the search bottom."""
    found = {}
    for place in places:
        here = [outcome for outcome in outcomes
                if (outcome.job.corner, outcome.job.temperature) == (place.corner, place.temperature)]
        good = [outcome for outcome in here if outcome.error is None]
        values = [outcome.figures["drv_v"] for outcome in good]
        entry = {"place": place, "samples": len(here), "failed": len(here) - len(good), "drv": values,
                 "states": {state: [outcome.figures[f"drv_{state}_v"] for outcome in good] for state in STATES}}
        if len(values) >= 2:
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            entry.update(mean=mean, sigma=sigma, mean_plus_3sigma=mean + 3 * sigma, largest=max(values))
        entry["at_bottom"] = sum(1 for state in STATES for value in entry["states"][state]
                                 if value <= SEARCH_BOTTOM_V + 1e-6)
        found[place.key] = entry
    return found


def histogram(path: Path, entry: dict, rows) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    values = entry["drv"]
    axis.hist(values, bins=max(5, len(values) // 4), color="lightgrey", edgecolor="black", label="sample DRV")
    top = axis.get_ylim()[1]
    for state, colour, height in (("q0", "tab:blue", 0.04), ("q1", "tab:orange", 0.08)):
        axis.plot(entry["states"][state], [-height * top] * len(entry["states"][state]), "|", color=colour,
                  markersize=12, label=f"DRV of state {state}")
    if "mean" in entry:
        axis.axvline(entry["mean_plus_3sigma"], color="black", linestyle="--", label="mean + 3 sigma")
    for row in rows:
        axis.axvline(row.max, color="red", linestyle=":", label=f"{row.name} {row.max:g} {row.unit}")
    axis.set(xlabel="DRV (V)", ylabel="samples", title=f"DRV at {entry['place'].label}, {len(values)} samples")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def distribution_lines(found: dict, rows) -> tuple[list[str], str | None]:
    from ligret import stats

    lines = ["corner       samples  mean (V)  sigma (V)  mean+3sigma (V)  largest (V)  states at 0.05 V  failed"]
    complete = {}
    for key, entry in found.items():
        if "mean" not in entry:
            lines.append(f"{entry['place'].label:<12} {len(entry['drv']):>7}  too few samples to judge"
                         f"{'':>33}{entry['failed']:>7}")
            continue
        complete[key] = entry["drv"]
        lines.append(f"{entry['place'].label:<12} {len(entry['drv']):>7}  {entry['mean']:>8.3f}  {entry['sigma']:>9.4f}"
                     f"  {entry['mean_plus_3sigma']:>15.3f}  {entry['largest']:>11.3f}  {entry['at_bottom']:>16}"
                     f"  {entry['failed']:>6}")
    if not complete:
        return lines + ["no corner has two samples: no worst corner"], None
    worst = stats.worst_drv(complete)
    entry = found[worst.corner]
    for row in rows:
        verdict = "met" if row.met_by(worst.mean_plus_3sigma) else "unmet"
        stretch = " (stretch)" if row.stretch else ""
        lines.append(f"worst corner {entry['place'].label} by mean + 3 sigma: {worst.mean_plus_3sigma:.3f} V against "
                     f"row {row.name}, {row.limit_text()}: {verdict}{stretch}")
    largest = found[worst.largest_corner]["place"].label
    lines.append(f"largest sample DRV: {worst.largest:.3f} V at {largest}")
    return lines, worst.corner


# RUN
def run(project: Path, request: Request, out=print) -> int:
    plan = prepare(project, request)
    identifier = run_id(request, plan)
    scratch = project / "build" / "runs" / identifier
    if scratch.exists():
        shutil.rmtree(scratch)
    workers = min(request.workers, pool.cores())
    drv_jobs = sample_jobs(plan.main, request.mc, request.seed, plan.vdd)
    hold_jobs = sample_jobs(plan.main + plan.extra, request.mc, request.seed, plan.vdd)
    ran = run_benches(plan, scratch / "pool", workers, [(plan.drv, drv_jobs), (plan.hold, hold_jobs)],
                      f"ligret drv {request.block}")
    drv_outcomes, hold_outcomes = ran["outcomes"].get("drv", []), ran["outcomes"].get("hold", [])
    rows = [row for row in plan.drv.rows if row.bench_figure == "drv_v"]
    found = distribution(drv_outcomes, plan.main)
    lines = [plan.engine_line] + [f"models: {note}" for note in ran["notes"]]
    lines.append(f"netlist: {request.netlist}" + (f" ({plan.cell.relative_to(project)})" if plan.cell else ""))
    table, worst = distribution_lines(found, rows)
    lines += table
    floor_lines, floor = floor_report(plan, request, hold_outcomes, found)
    lines += floor_lines
    if request.tails:
        lines += tail_lines(found, rows, floor)
    interval = None
    if request.interval and worst is not None:
        interval = interval_study(plan, request, found[worst]["place"], scratch / "interval", workers)
        lines += interval["lines"]
    failed = [outcome for outcome in drv_outcomes + hold_outcomes + (interval["outcomes"] if interval else [])
              if outcome.error]
    for outcome in failed:
        lines.append(f"failed: {outcome.job.label}: {outcome.error}")
    lines.append(f"samples: {len(drv_outcomes)} drv and {len(hold_outcomes)} hold runs, failed: {len(failed)}, "
                 f"report: runs/{identifier}/")
    pictures = scratch / "plots"
    pictures.mkdir(parents=True, exist_ok=True)
    for entry in found.values():
        if entry["drv"]:
            histogram(pictures / f"histogram-{entry['place'].corner}.png", entry, rows)
    if floor and floor.p_by_place:
        pv_plot(pictures / "p_of_v.png", floor, request)
    if interval:
        interval_plot(pictures / "interval.png", interval)
    report = {
        "engine": plan.engine_line.removeprefix("engine: "), "models": ran["notes"], "netlist": request.netlist,
        "mc": request.mc, "seed": request.seed, "cells": request.cells, "failed": len(failed),
        "corners": {key: {name: value for name, value in entry.items() if name != "place"}
                    for key, entry in found.items()},
        "worst_corner": worst,
        "floor": floor_json(floor),
        "interval": interval["results"] if interval else None,
    }
    csv_rows = [["corner", "temperature", "sample", "ngspice_seed", *SAMPLE_FIGURES, "error"]]
    for outcome in drv_outcomes:
        job = outcome.job
        csv_rows.append([job.corner, f"{job.temperature:g}", job.sample, job.seed,
                         *[benches.number(outcome.figures.get(name)) for name in SAMPLE_FIGURES], outcome.error or ""])
    benches.publish(project / "runs", identifier, plan.engine_line, csv_rows, report, lines, pictures)
    for line in lines:
        out(line)
    return 1 if failed else 0


# P(V) AND THE FLOOR
@dataclass
class Floor:
    target: float
    supplies_mv: list
    p_by_place: dict = field(default_factory=dict)
    samples_by_place: dict = field(default_factory=dict)
    floor_mv: int | None = None
    place: str | None = None
    floors: dict = field(default_factory=dict)
    counted: dict = field(default_factory=dict)
    counted_p: dict = field(default_factory=dict)
    gaussian_p: dict = field(default_factory=dict)


def floor_report(plan: Plan, request: Request, hold_outcomes, found: dict) -> tuple[list[str], Floor | None]:
    from ligret import stats
    from ligret.curves import CurveError, read_hold

    target = stats.target_probability(request.cells, BANK_LOSS)
    lobes = {}
    for outcome in hold_outcomes:
        if outcome.error:
            continue
        try:
            lobes.setdefault(Place(outcome.job.corner, outcome.job.temperature).key, []).append(
                read_hold(outcome.folder))
        except CurveError as error:
            outcome.error = f"hold curves: {error}"
    places = plan.main + plan.extra
    labels = {place.key: place.label for place in places}
    short = [place.label for place in places if len(lobes.get(place.key, [])) < 2]
    if short:
        return [f"p(v): not computed, fewer than 2 hold samples at {', '.join(short)}"], None
    try:
        points = {key: stats.failure_probability(lobes[key]) for key in labels}
        result = Floor(target, sorted(next(iter(points.values()))))
        result.p_by_place = {key: {mv: point.p for mv, point in found_points.items()}
                             for key, found_points in points.items()}
        result.samples_by_place = {key: len(lobes[key]) for key in labels}
        result.counted_p = {key: {mv: counted_loss(lobes[key], mv) for mv in result.supplies_mv} for key in labels}
        if request.tails:
            result.gaussian_p = {key: {mv: gaussian_loss(lobes[key], mv) for mv in result.supplies_mv}
                                 for key in labels}
        floor = stats.worst_floor(result.p_by_place, target)
    except stats.StatsError as error:
        lines = [f"floor: not found, {error}"]
        return lines, result if "result" in locals() else None
    result.floor_mv, result.place, result.floors = floor.supply_mv, floor.corner, floor.floors
    worst = result.place
    if worst in found and found[worst]["drv"]:
        result.counted = stats.counted_fraction(found[worst]["drv"], result.supplies_mv)
    lines = [f"p(v): per-state hold SNM over {min(result.samples_by_place.values())} samples per place, Gaussian "
             f"tails at their one-sided 95% upper bound, summed over the two states; target p at most {target:.3g} "
             f"for {request.cells} cells at {BANK_LOSS:.1%} bank loss",
             f"supply (V)  p(v) at {labels[worst]}  counted fraction of its samples with DRV above v"]
    for millivolts in result.supplies_mv:
        if abs(millivolts - result.floor_mv) <= 50:
            counted = result.counted.get(millivolts)
            lines.append(f"{millivolts / 1000:>10.3f}  {result.p_by_place[worst][millivolts]:>{len(labels[worst]) + 8}.3g}"
                         f"  {'-' if counted is None else f'{counted:.3f}'}")
    lines.append("floor by place: " + ", ".join(f"{labels[key]} {value / 1000:.3f} V"
                                                for key, value in result.floors.items()))
    lines.append(f"floor: {result.floor_mv / 1000:.3f} V for {request.cells} cells, set by {labels[worst]}")
    return lines, result


def counted_loss(samples, millivolts: int) -> float:
    """The counted counterpart of p(v): each state's fraction of samples with no hold SNM, summed."""
    return sum(sum(1 for sample in samples if getattr(sample[millivolts], lobe) <= 0) for lobe in ("a", "b")) / len(samples)


def gaussian_loss(samples, millivolts: int) -> float | None:
    """p(v) from the Gaussian bounds alone, without the counted floor under them, or None where no Gaussian fits."""
    from ligret import stats

    try:
        return sum(stats.tail_bound([getattr(sample[millivolts], lobe) for sample in samples]) for lobe in ("a", "b"))
    except stats.StatsError:
        return None


def floor_json(floor: Floor | None):
    if floor is None:
        return None
    return {"target": floor.target, "floor_v": None if floor.floor_mv is None else floor.floor_mv / 1000,
            "place": floor.place, "floors_v": {key: value / 1000 for key, value in floor.floors.items()},
            "supplies_v": [mv / 1000 for mv in floor.supplies_mv], "samples": floor.samples_by_place,
            "p": {key: {str(mv): value for mv, value in p.items()} for key, p in floor.p_by_place.items()},
            "counted_drv_above_v": {str(mv): value for mv, value in floor.counted.items()},
            "counted_p": {key: {str(mv): value for mv, value in p.items()} for key, p in floor.counted_p.items()},
            "gaussian_p": {key: {str(mv): value for mv, value in p.items()} for key, p in floor.gaussian_p.items()}}


def pv_plot(path: Path, floor: Floor, request: Request) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    volts = [mv / 1000 for mv in floor.supplies_mv]
    for key, p in floor.p_by_place.items():
        axis.semilogy(volts, [max(p[mv], 1e-30) for mv in floor.supplies_mv], label=f"p(v) {key}",
                      linewidth=2.5 if key == floor.place else 1)
    if floor.counted:
        axis.semilogy(volts, [max(floor.counted[mv], 1e-30) for mv in floor.supplies_mv], "k.",
                      label=f"counted fraction, DRV above v, {floor.place}")
    axis.axhline(floor.target, color="red", linestyle=":", label=f"target {floor.target:.3g} ({request.cells} cells)")
    if floor.floor_mv is not None:
        axis.axvline(floor.floor_mv / 1000, color="black", linestyle="--", label=f"floor {floor.floor_mv / 1000:.3f} V")
    axis.set(xlabel="standby supply v (V)", ylabel="probability per cell", ylim=(1e-20, 2))
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def tail_lines(found: dict, rows, floor: Floor | None) -> list[str]:
    """The counted tails beside the Gaussian ones, which only many samples can show."""
    lines = []
    for entry in found.values():
        if "mean" not in entry or entry["sigma"] <= 0:
            continue
        for row in rows:
            counted = sum(1 for value in entry["drv"] if value > row.max) / len(entry["drv"])
            gaussian = 0.5 * math.erfc((row.max - entry["mean"]) / (entry["sigma"] * math.sqrt(2)))
            lines.append(f"tail at {entry['place'].label}: fraction of samples with DRV above {row.max:g} V counted "
                         f"{counted:.4f}, Gaussian from mean and sigma {gaussian:.3g}")
    if floor is not None:
        # p(v) itself never falls under the count, so the tail check sets the Gaussian bounds alone beside it.
        for key, counted in floor.counted_p.items():
            for mv in floor.supplies_mv:
                gaussian = floor.gaussian_p.get(key, {}).get(mv)
                if counted[mv] > 0 or (gaussian is not None and gaussian >= 1e-3):
                    fitted = "no fit" if gaussian is None else f"{gaussian:.3g}"
                    lines.append(f"p(v) at {key}, {mv / 1000:.3f} V: counted {counted[mv]:.4f}, Gaussian bound "
                                 f"alone {fitted}, p(v) {floor.p_by_place[key][mv]:.3g}")
    return lines


# INTERVAL STUDY
def interval_study(plan: Plan, request: Request, place: Place, folder: Path, workers: int) -> dict:
    count = min(INTERVAL_SAMPLES, request.mc)
    jobs = []
    for interval in INTERVALS_S:
        jobs += engines.make_jobs((place.corner,), plan.vdd, place.temperature, count, request.seed,
                                  (("standby", f"{interval:g}"),), len(jobs) + 1)
    ran = run_benches(plan, folder, workers, [(plan.drv, jobs)], f"ligret drv {request.block} --interval")
    outcomes = ran["outcomes"].get("drv", [])
    results = {}
    for outcome in outcomes:
        if outcome.error:
            continue
        interval = float(dict(outcome.job.extra)["standby"])
        sample = results.setdefault(outcome.job.sample, {"static": outcome.figures["drv_static_v"], "transient": {}})
        sample["transient"][interval] = outcome.figures["drv_tran_v"]
    lines = [f"interval study at {place.label}, {count} samples: transient DRV (V) against the standby interval"]
    lines.append("sample  " + "  ".join(f"{interval * 1e3:>8g} ms" for interval in INTERVALS_S) + "   static")
    for sample, entry in sorted(results.items()):
        values = [entry["transient"].get(interval) for interval in INTERVALS_S]
        text = "  ".join(f"{value:>11.3f}" if value is not None else f"{'-':>11}" for value in values)
        rises = rises_toward(entry["static"], values)
        entry["rises"] = rises
        lines.append(f"{sample:>6}  {text}  {entry['static']:>7.3f}  " +
                     ("rises toward the static value" if rises else "does not rise toward the static value"))
    return {"lines": lines, "outcomes": outcomes, "place": place,
            "results": {str(sample): {"static": entry["static"], "rises": entry["rises"],
                                      "transient": {f"{interval:g}": value for interval, value in
                                                    entry["transient"].items()}}
                        for sample, entry in results.items()}}


def rises_toward(static: float, values) -> bool:
    """Whether the transient DRV over rising intervals ends higher and nearer the static DRV than it starts."""
    if not values or None in values:
        return False
    return values[-1] > values[0] and abs(static - values[-1]) < abs(static - values[0])


def interval_plot(path: Path, interval: dict) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for sample, entry in sorted(interval["results"].items()):
        points = sorted((float(key), value) for key, value in entry["transient"].items())
        line, = axis.semilogx([point[0] for point in points], [point[1] for point in points], marker="o",
                              label=f"sample {sample}, transient")
        axis.axhline(entry["static"], color=line.get_color(), linestyle="--", label=f"sample {sample}, static")
    axis.set(xlabel="standby interval (s)", ylabel="DRV (V)", title=f"interval study at {interval['place'].label}")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
