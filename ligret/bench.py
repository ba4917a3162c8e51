import csv
import json
import math
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from ligret import datasheet as datasheets
from ligret import engine as engines
from ligret import pool

UNITS = {"_v": "V", "_mv": "mV", "_pa": "pA", "_na": "nA", "_ua": "uA", "_um2": "um2", "_ms": "ms", "_us": "us"}


class BadInput(ValueError):
    pass


@dataclass(frozen=True)
class Request:
    block: str
    bench: str
    corners: tuple[str, ...]
    engine: str | None
    mc: int | None
    seed: int
    vdd: float | None
    temperature: float | None
    workers: int
    # NAME=VALUE settings of the datasheet's other conditions.
    at: tuple[str, ...] = ()
    netlist: str = "schematic"


def unit_of(figure: str) -> str:
    for suffix, unit in UNITS.items():
        if figure.endswith(suffix):
            return unit
    return ""


def run_id(request: Request, engine_name: str, vdd: float, temperature: float) -> str:
    samples = "nominal" if request.mc is None else f"mc{request.mc}-seed{request.seed}"
    netlist = ["extracted"] if request.netlist == "extracted" else []
    return "-".join(["bench", request.block, request.bench, "+".join(request.corners), *netlist, engine_name, samples,
                     f"{vdd:g}v", f"{temperature:g}c", *request.at])


# The conditions that have options of their own.
OWN_OPTIONS = {"corner": "--corner", "vdd": "--vdd", "temperature": "--temp", "seed": "--seed"}


def conditions_at(sheet, settings) -> tuple[tuple[str, str], ...]:
    """The NAME=VALUE settings of --at as (name, value) pairs, or BadInput."""
    pairs = []
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not name or not value:
            raise BadInput(f"--at {setting}: give NAME=VALUE")
        if name in OWN_OPTIONS:
            raise BadInput(f"--at {setting}: set {name} with {OWN_OPTIONS[name]}")
        if name not in sheet.conditions:
            known = ", ".join(sorted(set(sheet.conditions) - set(OWN_OPTIONS))) or "none"
            raise BadInput(f"--at {setting}: {sheet.block} has no condition {name} (others: {known})")
        try:
            number = float(value)
        except ValueError:
            raise BadInput(f"--at {setting}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise BadInput(f"--at {setting}: {value!r} is not a finite number")
        if name in dict(pairs):
            raise BadInput(f"--at {setting}: {name} is set twice")
        pairs.append((name, value))
    return tuple(pairs)


def statistics(values: list[float]) -> dict:
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return {"count": count, "mean": mean, "sigma": sigma, "mean_plus_3sigma": mean + 3 * sigma,
            "min": min(values), "max": max(values)}


def judge(row: datasheets.Row, values: list[float], sampled: bool) -> dict:
    """A row's figure at one corner, from the figures of the runs that did not fail."""
    if row.statistic == "3sigma":
        if not sampled:
            return {"row": row.name, "verdict": "not judged", "why": f"needs --mc {row.samples}"}
        stats = statistics(values)
        figure, how = stats["mean_plus_3sigma"], f"mean + 3 sigma of {stats['count']} samples"
        if stats["count"] < row.samples:
            how += f", where the row asks {row.samples}"
    elif row.max is not None and row.min is None:
        figure, how = max(values), "worst run" if len(values) > 1 else ""
    elif row.min is not None and row.max is None:
        figure, how = min(values), "worst run" if len(values) > 1 else ""
    else:
        bad = [value for value in values if not row.met_by(value)]
        figure, how = (bad[0] if bad else values[0]), "worst run" if len(values) > 1 else ""
    verdict = "met" if row.met_by(figure) else "unmet"
    if row.stretch:
        verdict += " (stretch)"
    return {"row": row.name, "figure": figure, "how": how, "verdict": verdict}


def engine_choice(forced: str | None, own_because: str | None = None) -> tuple[str, str]:
    """The engine's name and its report line: CACE when it imports, unless forced or OWN_BECAUSE says otherwise."""
    version, reason = engines.cace_status()
    if forced == "cace" and version is None:
        raise BadInput(f"--engine cace: cace not importable: {reason}")
    if forced == "own":
        why = "forced by --engine own"
    elif own_because:
        why = own_because
    elif version is None:
        return "own", f"engine: own (cace not importable: {reason})"
    else:
        return "cace", f"engine: cace {version}"
    return "own", f"engine: own ({why}; cace {version} importable)" if version else \
        f"engine: own (cace not importable: {reason})"


OWN_FOR_EXTRACTED = "--netlist extracted runs on the own engine"


def choose_engine(sheet, bench, forced: str | None, cell: Path | None = None):
    name, line = engine_choice(forced, OWN_FOR_EXTRACTED if cell else None)
    if name == "own":
        return engines.OwnEngine(sheet, bench, line.removeprefix("engine: own (")[:-1], cell)
    return engines.CaceEngine(sheet, bench, line.removeprefix("engine: cace "))


def netlist_cell(project: Path, block: str, netlist: str, engine: str | None) -> Path | None:
    """The extracted netlist that replaces the schematic's, None for the schematic, or BadInput."""
    if netlist not in ("schematic", "extracted"):
        raise BadInput(f"--netlist {netlist}: schematic or extracted")
    if netlist == "schematic":
        return None
    if engine == "cace":
        raise BadInput(f"{OWN_FOR_EXTRACTED}: CACE extracts the layout itself")
    cell = project / "build" / block / f"{block}.ext.spice"
    if not cell.is_file():
        raise BadInput(f"--netlist extracted: no {cell.relative_to(project)}; make extract builds it")
    return cell


def require(tools) -> None:
    for tool in tools:
        if shutil.which(tool) is None:
            raise BadInput(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise BadInput("PDK_ROOT is not set")


def prepare(project: Path, request: Request):
    """Everything a run needs, or BadInput before anything is written."""
    if request.mc is not None and not 1 <= request.mc <= engines.MAX_SAMPLES:
        raise BadInput(f"--mc {request.mc}: the sample count must be 1 to {engines.MAX_SAMPLES}")
    if request.seed < 1:
        raise BadInput(f"--seed {request.seed}: seeds start at 1")
    if request.workers < 1:
        raise BadInput(f"--jobs {request.workers}: at least one worker")
    require(("ngspice", "xschem"))
    try:
        sheet = datasheets.load(project, request.block)
        bench = sheet.bench(request.bench)
    except datasheets.DatasheetError as error:
        raise BadInput(str(error)) from None
    corners = request.corners or bench.corners
    unknown = [corner for corner in corners if corner not in bench.corners]
    if unknown:
        raise BadInput(f"unknown corner {', '.join(unknown)}: {request.block} {request.bench} runs at "
                       f"{', '.join(bench.corners)}")
    vdd = request.vdd if request.vdd is not None else _typical(sheet, "vdd")
    temperature = request.temperature if request.temperature is not None else _typical(sheet, "temperature")
    extra = conditions_at(sheet, request.at)
    cell = netlist_cell(project, request.block, request.netlist, request.engine)
    chosen = choose_engine(sheet, bench, request.engine, cell)
    jobs = engines.make_jobs(corners, vdd, temperature, request.mc, request.seed, extra)
    return sheet, bench, chosen, jobs, tuple(corners), vdd, temperature


def _typical(sheet, name: str) -> float:
    try:
        return float(sheet.conditions[name]["typical"])
    except (KeyError, TypeError, ValueError):
        raise BadInput(f"{sheet.path}: default_conditions.{name} has no typical value") from None


def run(project: Path, request: Request, out=print) -> int:
    sheet, bench, chosen, jobs, corners, vdd, temperature = prepare(project, request)
    request = Request(request.block, request.bench, corners, request.engine, request.mc, request.seed,
                      request.vdd, request.temperature, request.workers, request.at, request.netlist)
    identifier = run_id(request, chosen.name, vdd, temperature)
    scratch = project / "build" / "runs" / identifier
    if scratch.exists():
        shutil.rmtree(scratch)
    progress = pool.Progress(f"ligret bench {request.block} {request.bench}", len(jobs))
    outcomes = pool.run(chosen, jobs, scratch, min(request.workers, pool.cores()), progress)
    lines, report = summarise(sheet, bench, chosen, outcomes, request, identifier)
    write_report(project / "runs", identifier, lines, report, bench, outcomes, chosen.line)
    for line in lines:
        out(line)
    return 1 if report["failed"] else 0


def summarise(sheet, bench, chosen, outcomes, request: Request, identifier: str):
    lines = [chosen.line]
    lines += [f"models: {note}" for note in chosen.notes]
    lines.append(f"netlist: {request.netlist}")
    if request.at:
        lines.append(f"conditions: {', '.join(request.at)}")
    sampled = request.mc is not None
    summary, verdicts = {}, []
    places = []
    for outcome in outcomes:
        place = (outcome.job.corner, outcome.job.temperature, outcome.job.vdd)
        if place not in places:
            places.append(place)
    for corner, temperature, vdd in places:
        here = [outcome for outcome in outcomes if (outcome.job.corner, outcome.job.temperature, outcome.job.vdd)
                == (corner, temperature, vdd)]
        good = [outcome for outcome in here if outcome.error is None]
        where = f"{corner}, {temperature:g} C, {vdd:g} V"
        key = f"{corner} {temperature:g}C {vdd:g}V"
        summary[key] = {}
        for figure in bench.figures:
            values = [outcome.figures[figure] for outcome in good]
            unit = unit_of(figure)
            if not values:
                lines.append(f"{figure}: no run gave it at {where}")
                continue
            if not sampled:
                lines.append(f"{figure} = {values[0]:.6g} {unit} at {where}".replace("  ", " "))
                summary[key][figure] = {"value": values[0], "unit": unit}
                continue
            stats = statistics(values)
            summary[key][figure] = {**stats, "unit": unit}
            lines.append(
                f"{figure} at {where}: mean {stats['mean']:.6g}, sigma {stats['sigma']:.4g}, "
                f"mean + 3 sigma {stats['mean_plus_3sigma']:.6g}, from {stats['min']:.6g} to {stats['max']:.6g} "
                f"{unit} over {stats['count']} samples".replace("  ", " "))
        for row in bench.rows:
            if row.corners is not None and corner not in row.corners:
                continue
            values = [outcome.figures[row.bench_figure] for outcome in good if row.bench_figure in outcome.figures]
            if not values:
                verdict = {"row": row.name, "verdict": "not judged", "why": f"no run gave {row.bench_figure}"}
            else:
                verdict = judge(row, values, sampled)
            verdict["where"] = where
            verdicts.append(verdict)
            if "figure" in verdict:
                how = f", {verdict['how']}" if verdict["how"] else ""
                lines.append(f"row {row.name}: {verdict['figure']:.6g} {row.unit} at {where}{how}, "
                             f"{row.limit_text()}: {verdict['verdict']}")
            else:
                lines.append(f"row {row.name} at {where}: {verdict['verdict']}, {verdict['why']}")
    failed = [outcome for outcome in outcomes if outcome.error is not None]
    for outcome in failed:
        lines.append(f"failed: run {outcome.job.index}, {outcome.job.label}: {outcome.error}")
    lines.append(f"runs: {len(outcomes)}, failed: {len(failed)}, report: runs/{identifier}/")
    report = {
        "engine": chosen.line.removeprefix("engine: "),
        "models": chosen.notes,
        "block": request.block,
        "bench": request.bench,
        "netlist": request.netlist,
        "corners": list(request.corners),
        "mc": request.mc,
        "seed": request.seed if sampled else None,
        "at": dict(item.split("=", 1) for item in request.at),
        "runs": len(outcomes),
        "failed": len(failed),
        "summary": summary,
        "rows": verdicts,
        "results": [
            {"run": outcome.job.index, "corner": outcome.job.corner, "section": outcome.job.section,
             "vdd": outcome.job.vdd, "temperature": outcome.job.temperature, "sample": outcome.job.sample,
             "ngspice_seed": outcome.job.seed, "error": outcome.error, "figures": outcome.figures}
            for outcome in outcomes
        ],
    }
    return lines, report


def write_report(runs: Path, identifier: str, lines, report, bench, outcomes, engine_line: str) -> Path:
    rows = [["run", "corner", "section", "vdd", "temperature", "sample", "ngspice_seed", "error", *bench.figures]]
    for outcome in outcomes:
        job = outcome.job
        rows.append([job.index, job.corner, job.section, f"{job.vdd:g}", f"{job.temperature:g}", job.sample or "",
                     job.seed, outcome.error or "", *[number(outcome.figures.get(name)) for name in bench.figures]])
    return publish(runs, identifier, engine_line, rows, report, lines)


def publish(runs: Path, identifier: str, engine_line: str, rows, report, lines, pictures: Path | None = None) -> Path:
    """Write runs/IDENTIFIER into a new folder and rename it when complete, so that a failed write loses nothing."""
    runs.mkdir(exist_ok=True)
    partial = runs / f".{identifier}.partial-{os.getpid()}"
    if partial.exists():
        shutil.rmtree(partial)
    partial.mkdir()
    with (partial / "results.csv").open("w", newline="") as stream:
        stream.write(engine_line + "\n")
        csv.writer(stream).writerows(rows)
    (partial / "results.json").write_text(json.dumps(report, indent=1) + "\n")
    (partial / "report.txt").write_text("\n".join(lines) + "\n")
    for picture in sorted(pictures.glob("*.png")) if pictures else []:
        shutil.copy(picture, partial / picture.name)
    final = runs / identifier
    old = runs / f".{identifier}.old-{os.getpid()}"
    if final.exists():
        final.rename(old)
    partial.rename(final)
    if old.exists():
        shutil.rmtree(old)
    return final


def number(value) -> str:
    return "" if value is None else f"{value:.10g}"
