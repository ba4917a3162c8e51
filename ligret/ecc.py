import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The rail's draw per cell until the rail is measured, fixed before it is designed,
# and the ceiling of the measured draw.
RAIL_DRAW_BUDGET_A = 1.5e-12
REGULATOR_SUPPLY_V = 1.8
SCHEMES = ("none", "hamming", "limit")
# The limit bounds every code, so it is never the best scheme.
CODED_SCHEMES = ("none", "hamming")
# log(0) has no value, so a p of 0 is taken as this before the log.
SMALLEST_P = 1e-300


class EccError(ValueError):
    pass


@dataclass(frozen=True)
class Code:
    n: int
    k: int

    def __post_init__(self):
        if not is_hamming(self.n, self.k):
            raise EccError(f"{self.n},{self.k} is no Hamming code: give N,K with N = 2**r - 1 and K = N - r "
                           "for r of 2 or more, as 7,4 or 31,26")


def is_hamming(n, k) -> bool:
    if any(isinstance(value, bool) or not isinstance(value, numbers.Integral) for value in (n, k)):
        return False
    n, k = int(n), int(k)
    return n - k >= 2 and (n + 1) & n == 0 and n.bit_length() == n - k


def parse_code(text) -> Code:
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", text) if isinstance(text, str) else None
    if not match:
        raise EccError(f"code {text!r} is no Hamming code: give N,K with N = 2**r - 1 and K = N - r "
                       "for r of 2 or more, as 7,4 or 31,26")
    return Code(int(match.group(1)), int(match.group(2)))


# SUPPLY GRID
def _millivolts(volts, what: str, rounding) -> int:
    if isinstance(volts, bool) or not isinstance(volts, numbers.Real) or not math.isfinite(volts) or volts <= 0:
        raise EccError(f"{what} {volts!r}: a positive supply in volts")
    # The grid rounds inward, so no point lies past a bound. The tolerance keeps 0.8 V at 800 mV.
    millivolts = rounding(float(volts) * 1000 + (1e-6 if rounding is math.floor else -1e-6))
    if millivolts < 1:
        raise EccError(f"{what} {volts!r}: below 1 mV")
    return millivolts


def supply_grid(vmin_v, vmax_v) -> np.ndarray:
    """The 1 mV grid in mV from VMIN_V to VMAX_V (volts, rounded inward to whole mV), both ends included."""
    low, high = _millivolts(vmin_v, "--vmin", math.ceil), _millivolts(vmax_v, "--vmax", math.floor)
    if low >= high:
        raise EccError(f"--vmin {vmin_v!r} is not below --vmax {vmax_v!r}")
    return np.arange(low, high + 1, dtype=int)


def _grid(grid_mv) -> np.ndarray:
    try:
        array = np.asarray(grid_mv, dtype=float)
    except (TypeError, ValueError):
        raise EccError("supply grid: not a list of supplies in mV") from None
    if array.ndim != 1 or len(array) == 0:
        raise EccError("supply grid: not a flat, non-empty list of supplies in mV")
    if np.asarray(grid_mv).dtype == bool or not np.isfinite(array).all() or (array != np.round(array)).any():
        raise EccError("supply grid: supplies must be whole mV")
    grid = array.astype(int)
    if len(np.unique(grid)) != len(grid):
        raise EccError("supply grid: a supply appears twice")
    return grid


def _curve(values, what: str, length: int | None = None) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EccError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or len(array) == 0:
        raise EccError(f"{what}: not a flat, non-empty list of numbers")
    if length is not None and len(array) != length:
        raise EccError(f"{what}: {len(array)} values for {length} supplies")
    if np.isnan(array).any():
        raise EccError(f"{what}: value {int(np.nonzero(np.isnan(array))[0][0]) + 1} is not a number")
    return array


def _probabilities(p, what: str, length: int | None = None) -> np.ndarray:
    array = _curve(p, what, length)
    bad = np.nonzero(~((array >= 0) & (array <= 1)))[0]
    if len(bad):
        raise EccError(f"{what}: value {int(bad[0]) + 1}, {array[bad[0]]!r}, is not a probability")
    return array


def _currents(current, what: str) -> np.ndarray:
    array = np.asarray(_curve(np.atleast_1d(current), what), dtype=float)
    bad = np.nonzero(~(np.isfinite(array) & (array >= 0)))[0]
    if len(bad):
        raise EccError(f"{what}: value {int(bad[0]) + 1}, {array[bad[0]]!r}, is not a current of 0 A or more")
    return array


# INTERPOLATION
def interpolate(values_by_mv: dict, grid_mv, probability: bool = False) -> np.ndarray:
    """VALUES_BY_MV on GRID_MV, linear in the log of the value between the given supplies."""
    what = "p(v)" if probability else "values"
    if not isinstance(values_by_mv, dict) or len(values_by_mv) < 2:
        count = len(values_by_mv) if isinstance(values_by_mv, dict) else 0
        raise EccError(f"{what}: {count} supplies given, at least 2 needed")
    for millivolts in values_by_mv:
        if isinstance(millivolts, bool) or not isinstance(millivolts, numbers.Integral):
            raise EccError(f"{what}: supply {millivolts!r} is not a whole number of mV")
    supplies = sorted(values_by_mv)
    values = []
    for millivolts in supplies:
        try:
            value = float(values_by_mv[millivolts])
        except (TypeError, ValueError):
            raise EccError(f"{what} at {millivolts} mV: {values_by_mv[millivolts]!r} is not a number") from None
        if not math.isfinite(value):
            raise EccError(f"{what} at {millivolts} mV: {value!r} is not finite")
        if probability:
            if not 0 <= value <= 1:
                raise EccError(f"{what} at {millivolts} mV: {value!r} is not a probability")
            value = max(value, SMALLEST_P)
        elif value <= 0:
            raise EccError(f"{what} at {millivolts} mV: {value!r} is not positive")
        values.append(value)
    grid = _grid(grid_mv)
    outside = np.nonzero((grid < supplies[0]) | (grid > supplies[-1]))[0]
    if len(outside):
        raise EccError(f"{what}: {int(grid[outside[0]])} mV lies outside the given supplies, "
                       f"{supplies[0]} to {supplies[-1]} mV")
    result = np.exp(np.interp(grid, np.array(supplies, dtype=float), np.log(values)))
    # exp(log(x)) can miss x by a step, so the given supplies keep their values exactly.
    given = np.searchsorted(supplies, grid)
    exact = np.array(supplies)[np.minimum(given, len(supplies) - 1)] == grid
    result[exact] = np.array(values)[given[exact]]
    return np.minimum(result, 1.0) if probability else result


# POWER PER CELL
def regulated_power(cell_current_a, rail_draw_a=RAIL_DRAW_BUDGET_A) -> np.ndarray:
    """Power per cell in W when a linear regulator draws the cell current and the rail's draw from 1.8 V."""
    shape = np.shape(cell_current_a)
    current = _currents(cell_current_a, "cell current")
    draw = _currents(rail_draw_a, "rail draw")
    if len(draw) != 1:
        raise EccError("rail draw: one current per cell")
    return (REGULATOR_SUPPLY_V * (current + draw[0])).reshape(shape)


def paper_power(grid_mv, cell_current_a) -> np.ndarray:
    """Power per cell in W as the reference paper has it, the supply times the cell current."""
    grid = _grid(grid_mv)
    current = _currents(cell_current_a, "cell current")
    if len(current) != len(grid):
        raise EccError(f"cell current: {len(current)} values for {len(grid)} supplies")
    return grid / 1000 * current


# POWER PER USEFUL BIT
def per_useful_bit(power, p, code: Code) -> dict[str, np.ndarray]:
    """Power per useful bit in W for no coding, the Hamming CODE and the fundamental limit."""
    if not isinstance(code, Code):
        raise EccError(f"code {code!r}: not a Code")
    power = _curve(power, "power")
    if not (np.isfinite(power) & (power >= 0)).all():
        raise EccError("power: a value is negative or not finite")
    p = _probabilities(p, "p(v)", len(power))
    # (1 - p)**n through log1p, so that a p far below the float step of 1 still counts.
    with np.errstate(divide="ignore", invalid="ignore"):
        log_retain = np.log1p(-p)
        survivals = {
            "none": np.exp(code.k * log_retain),
            "hamming": np.exp((code.n - 1) * log_retain) * (1 + (code.n - 1) * p),
            "limit": 1 - p,
        }
        shares = {"none": 1.0, "hamming": code.n / code.k, "limit": 1.0}
        return {scheme: np.where(survival > 0, shares[scheme] * power / np.where(survival > 0, survival, 1), np.inf)
                for scheme, survival in survivals.items()}


# MINIMA
def least(grid_mv, values) -> tuple[int, float]:
    """The supply in mV of the smallest finite value and that value. A tie goes to the lower supply."""
    grid = _grid(grid_mv)
    curve = _curve(values, "curve", len(grid))
    finite = np.isfinite(curve)
    if not finite.any():
        raise EccError("curve: no finite value on the grid")
    if (curve == -np.inf).any():
        raise EccError("curve: a value is minus infinity")
    smallest = curve[finite].min()
    millivolts = int(grid[finite & (curve == smallest)].min())
    return millivolts, float(smallest)


@dataclass(frozen=True)
class Minimum:
    supply_mv: int
    value: float
    saving: float


def best_scheme(minima: dict) -> str:
    """The scheme with the lowest minimum, then the lower supply, then no coding, whatever the order of MINIMA."""
    if not minima:
        raise EccError("no schemes to choose from")

    def rank(scheme):
        found = minima[scheme]
        millivolts, value = (found.supply_mv, found.value) if isinstance(found, Minimum) else found
        if not math.isfinite(value):
            raise EccError(f"scheme {scheme}: minimum {value!r} is not finite")
        return value, millivolts, scheme != "none", scheme

    return min(minima, key=rank)


@dataclass(frozen=True)
class Study:
    code: Code
    floor_mv: int
    reference: float
    curves: dict
    minima: dict
    best: str


def study(grid_mv, p, power, code: Code, floor_mv) -> Study:
    """Each scheme's least power per useful bit and its saving against no coding at the floor."""
    grid = _grid(grid_mv)
    curves = per_useful_bit(_curve(power, "power", len(grid)), _curve(p, "p(v)", len(grid)), code)
    if isinstance(floor_mv, bool) or not isinstance(floor_mv, numbers.Integral) or not (grid == floor_mv).any():
        raise EccError(f"floor {floor_mv!r} mV lies outside the supply grid, {grid.min()} to {grid.max()} mV")
    reference = float(curves["none"][np.nonzero(grid == floor_mv)[0][0]])
    if not math.isfinite(reference) or reference <= 0:
        raise EccError(f"no coding at the floor, {int(floor_mv)} mV, gives {reference!r} W per useful bit")
    minima = {}
    for scheme in SCHEMES:
        millivolts, value = least(grid, curves[scheme])
        minima[scheme] = Minimum(millivolts, value, 1 - value / reference)
    best = best_scheme({scheme: minima[scheme] for scheme in CODED_SCHEMES})
    return Study(code, int(floor_mv), reference, curves, minima, best)


# PLOTS
def curves_plot(path: Path, grid_mv, curves: dict, title: str, floor_mv, minima: dict) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = _grid(grid_mv)
    if not curves:
        raise EccError("no curves to plot")
    figure, axis = plt.subplots(figsize=(7, 4.5))
    volts = grid / 1000
    for name, values in curves.items():
        curve = _curve(values, f"curve {name}", len(grid))
        line, = axis.semilogy(volts, np.where(np.isfinite(curve) & (curve > 0), curve, np.nan), label=name)
        if name in minima:
            found = minima[name]
            millivolts, value = (found.supply_mv, found.value) if isinstance(found, Minimum) else found
            axis.plot(millivolts / 1000, value, "o", color=line.get_color(),
                      label=f"least {name}, {value:.3g} W at {millivolts / 1000:.3f} V")
    if floor_mv is not None:
        axis.axvline(floor_mv / 1000, color="black", linestyle="--", label=f"floor {floor_mv / 1000:.3f} V")
    # Near the DRV the curves rise by tens of decades, so the view keeps the minima.
    least_values = [value for values in curves.values() for value in np.asarray(values, dtype=float)
                    if np.isfinite(value) and value > 0]
    if least_values:
        lowest = min(least_values)
        axis.set_ylim(lowest / 1.5, lowest * 4)
    axis.set(xlabel="standby supply v (V)", ylabel="power per useful bit (W)", title=title)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def p_plot(path: Path, grid_mv, p_by_place: dict, target: float, floor_mv) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = _grid(grid_mv)
    if not p_by_place:
        raise EccError("no p(v) to plot")
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for place, p in p_by_place.items():
        axis.semilogy(grid / 1000, np.maximum(_probabilities(p, f"p(v) at {place}", len(grid)), 1e-30),
                      label=f"p(v) {place}")
    axis.axhline(target, color="red", linestyle=":", label=f"target {target:.3g}")
    if floor_mv is not None:
        axis.axvline(floor_mv / 1000, color="black", linestyle="--", label=f"floor {floor_mv / 1000:.3f} V")
    axis.set(xlabel="standby supply v (V)", ylabel="probability per cell", ylim=(1e-20, 2))
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# RUN
PAPER_CONTEXT = ("context, gating nothing: the reference paper's 90 nm chip had a worst DRV of 190 mV and coding "
                 "saved about 40% of leakage power per useful bit (Fundamental Data Retention Limits in SRAM Standby, "
                 "section 1)")
FORMS = {"regulated": "1.8 V x current", "paper": "v x current"}


@dataclass(frozen=True)
class Request:
    block: str
    code: str
    vmin: float
    vmax: float
    cells: int | None
    drv_run: str | None
    workers: int


def _bad(message: str):
    from ligret import bench

    return bench.BadInput(message)


def _p_by_place(report: dict) -> dict:
    try:
        # p(v) sums the two states' probabilities, a bound that reaches 2 where both are lost.
        found = {key: {int(mv): min(float(value), 1.0) for mv, value in p.items()}
                 for key, p in report["floor"]["p"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise _bad(f"garbled p(v) in the drv run ({type(error).__name__}: {error})") from None
    if not found or not all(found.values()):
        raise _bad("the drv run holds no p(v)")
    return found


def rail_draw(project: Path) -> tuple[float, str, str | None]:
    """The rail's draw per cell in A, the words that name it, and the rail run that measured it, if one did.

    The measured draw is the worst over the corners of the rail run of ligret rail stbyrail --vret check,
    shared over the default bank. Without that run the draw is the budget.
    """
    from ligret import drv as retention
    from ligret import rail

    measured = rail.read_rail_run(project)
    budget = f"the rail-draw budget of {RAIL_DRAW_BUDGET_A * 1e12:g} pA per cell"
    if measured is None:
        return RAIL_DRAW_BUDGET_A, f"{budget}, since no rail run runs/{rail.rail_run_id()}/ measured the draw", None
    cells = retention.DEFAULT_CELLS
    per_cell = measured.draw_na * 1e-9 / cells
    where = (f"{measured.draw_na:.2f} nA at {measured.corner} in runs/{measured.run}/ over the default bank of "
             f"{cells} cells")
    if per_cell < 0:
        raise _bad(f"the rail's measured draw, {where}, is negative")
    if per_cell > RAIL_DRAW_BUDGET_A:
        raise _bad(f"the rail's measured draw, {where}, is {per_cell * 1e12:.4g} pA per cell, above {budget}")
    return per_cell, f"the rail's measured draw of {per_cell * 1e12:.3g} pA per cell ({where})", measured.run


def _change(saving: float) -> str:
    return f"saves {saving:.1%}" if saving >= 0 else f"costs {-saving:.1%} more"


def run(project: Path, request: Request, out=print) -> int:
    from ligret import drv as retention
    from ligret import engine as engines
    from ligret import leakage, pool, rail, stats
    from ligret import bench as benches

    try:
        code = parse_code(request.code)
        grid = supply_grid(request.vmin, request.vmax)
    except EccError as error:
        raise _bad(str(error)) from None
    if request.cells is not None and request.cells < 1:
        raise _bad(f"--cells {request.cells}: at least one cell")
    if request.workers < 1:
        raise _bad(f"--jobs {request.workers}: at least one worker")
    draw, draw_words, draw_run = rail_draw(project)
    identifier, command = request.drv_run, None
    if identifier is None:
        try:
            committed = rail.read_vret(project / rail.VRET_FILE, rail.VRET_FILE)
        except rail.BadInput as error:
            raise _bad(f"no --drv run given, and {error}") from None
        identifier, command = committed.run, committed.command
    identifier = identifier.removeprefix("runs/").rstrip("/")
    report = rail.read_drv_run(project, identifier, command)
    drv_request = retention.parse_command(rail.command_of(report), request.workers)
    if drv_request.block != request.block:
        raise _bad(f"runs/{identifier} is a drv run of {drv_request.block}, not of {request.block}")
    plan = retention.prepare(project, drv_request)
    if retention.run_id(drv_request, plan) != identifier:
        raise _bad(f"runs/{identifier}: its settings make the run {retention.run_id(drv_request, plan)}, not this one")
    try:
        sweep_bench = plan.sheet.bench("leaksweep")
    except Exception as error:
        raise _bad(f"{request.block}: no leaksweep bench in its datasheet ({error})") from None
    places = plan.main + plan.extra
    labels = {place.key: place.label for place in places}
    p_given = _p_by_place(report)
    if sorted(p_given) != sorted(labels):
        raise _bad(f"runs/{identifier}: p(v) is given at {', '.join(p_given)}, not at the run's places")
    cells = request.cells or report["cells"]
    target = stats.target_probability(cells, retention.BANK_LOSS)
    try:
        floor = stats.worst_floor(p_given, target)
        p_grid = {key: interpolate(p_given[key], grid, probability=True) for key in labels}
    except (stats.StatsError, EccError) as error:
        raise _bad(f"runs/{identifier}: {error}") from None
    if cells == report["cells"] and floor.supply_mv != report["floor_mv"]:
        raise _bad(f"runs/{identifier}: its p(v) gives a floor of {floor.supply_mv} mV, not its {report['floor_mv']} mV")
    if not grid[0] <= floor.supply_mv <= grid[-1]:
        raise _bad(f"the floor, {floor.supply_mv} mV, lies outside --vmin to --vmax ({grid[0]} to {grid[-1]} mV)")

    # LEAKAGE SWEEPS
    run_name = f"ecc-{request.block}-{code.n}-{code.k}-{grid[0]}mv-{grid[-1]}mv-cells{cells}-from-{identifier}"
    scratch = project / "build" / "runs" / run_name
    if scratch.exists():
        import shutil

        shutil.rmtree(scratch)
    workers = min(request.workers, pool.cores())
    jobs = []
    for place in places:
        jobs += engines.make_jobs((place.corner,), plan.vdd, place.temperature, None, 1, (), len(jobs) + 1)
    ran = retention.run_benches(plan, scratch / "pool", workers, [(sweep_bench, jobs)], f"ligret ecc {request.block}")
    outcomes = ran["outcomes"].get(sweep_bench.name, [])
    sweeps, failed = {}, []
    for outcome in outcomes:
        key = retention.Place(outcome.job.corner, outcome.job.temperature).key
        if outcome.error is None:
            try:
                sweeps[key] = leakage.read_sweep(outcome.folder)
            except leakage.LeakageError as error:
                outcome.error = f"leakage sweep: {error}"
        if outcome.error:
            failed.append(f"failed: {outcome.job.label}: {outcome.error}")

    lines = [plan.engine_line] + [f"models: {note}" for note in ran["notes"]]
    lines += [f"netlist: {drv_request.netlist}" + (f" ({plan.cell.relative_to(project)})" if plan.cell else ""),
              f"drv run: runs/{identifier}/",
              f"code: [{code.n},{code.k},3] Hamming, a word survives when at most one of its {code.n} cells fails",
              f"floor: {floor.supply_mv / 1000:.3f} V for {cells} cells (p at most {target:.3g}), set by "
              f"{labels[floor.corner]}",
              f"P(v): {REGULATOR_SUPPLY_V} V x (cell leakage at v, mean of both states, + {draw_words}); beside it "
              f"the paper's form, v x cell leakage",
              f"supplies: {grid[0] / 1000:.3f} V to {grid[-1] / 1000:.3f} V in 1 mV steps"]
    studies, csv_rows = {}, [["place", "form", "scheme", "supply_v", "minimum_w_per_bit", "saving", "best"]]
    if not failed:
        lines.append(f"{'place':<11} {'form':<16} {'scheme':<8} {'supply (V)':>10} {'minimum (pW/bit)':>17} "
                     f"{'saving':>8}  (saving: against no coding at the floor)")
        for key in labels:
            sweep = sweeps[key]
            try:
                current = np.array([sweep.mean_current_a()[sweep.index_of(int(mv))] for mv in grid])
                powers = {"regulated": regulated_power(current, draw), "paper": paper_power(grid, current)}
                studies[key] = {form: study(grid, p_grid[key], power, code, floor.supply_mv)
                                for form, power in powers.items()}
            except (EccError, leakage.LeakageError) as error:
                failed.append(f"failed: {labels[key]}: {error}")
                continue
            for form, result in studies[key].items():
                for scheme in SCHEMES:
                    minimum = result.minima[scheme]
                    best = "best" if scheme == result.best else ""
                    # A least value at an end of the grid may lie beyond it.
                    edge = "at the grid's end" if minimum.supply_mv in (grid[0], grid[-1]) else ""
                    lines.append(f"{labels[key]:<11} {FORMS[form]:<16} {scheme:<8} {minimum.supply_mv / 1000:>10.3f} "
                                 f"{minimum.value * 1e12:>17.4g} {minimum.saving:>8.1%} {best:<4} {edge}".rstrip())
                    csv_rows.append([key, form, scheme, f"{minimum.supply_mv / 1000:.3f}", f"{minimum.value:.6g}",
                                     f"{minimum.saving:.6f}", best])
    if studies and floor.corner in studies:
        for form, result in studies[floor.corner].items():
            hamming, none = result.minima["hamming"], result.minima["none"]
            lines.append(f"worst place {labels[floor.corner]}, {FORMS[form]}: {result.best} is best; against no "
                         f"coding at the floor, Hamming at {hamming.supply_mv / 1000:.3f} V {_change(hamming.saving)} "
                         f"and no coding at {none.supply_mv / 1000:.3f} V {_change(none.saving)}")
        paper, regulated = studies[floor.corner]["paper"].best, studies[floor.corner]["regulated"].best
        if paper != regulated:
            lines.append(f"the two forms of P(v) pick different schemes at {labels[floor.corner]}: "
                         f"{regulated} with the regulator's 1.8 V, {paper} with v x current")
    lines.append(PAPER_CONTEXT)
    lines += failed
    lines.append(f"leakage sweeps: {len(outcomes)} runs, failed: {len(failed)}, report: runs/{run_name}/")
    pictures = scratch / "plots"
    pictures.mkdir(parents=True, exist_ok=True)
    for key, forms in studies.items():
        for form, result in forms.items():
            if form == "regulated" or key == floor.corner:
                curves_plot(pictures / f"curves-{form}-{key}.png", grid, result.curves,
                            f"power per useful bit at {labels[key]}, P(v) = {FORMS[form]}", floor.supply_mv,
                            result.minima)
    p_plot(pictures / "p_of_v.png", grid, {labels[key]: p_grid[key] for key in labels}, target, floor.supply_mv)
    results = {
        "engine": plan.engine_line.removeprefix("engine: "), "drv_run": identifier, "code": [code.n, code.k],
        "cells": cells, "target": target, "floor_v": floor.supply_mv / 1000, "floor_place": floor.corner,
        "rail_draw_budget_a": RAIL_DRAW_BUDGET_A, "rail_draw_a": draw, "rail_draw_run": draw_run,
        "supplies_v": [int(mv) / 1000 for mv in grid],
        "failed": len(failed),
        "places": {key: {form: {"best": result.best, "reference_w_per_bit": result.reference,
                                "minima": {scheme: {"supply_v": minimum.supply_mv / 1000, "w_per_bit": minimum.value,
                                                    "saving": minimum.saving}
                                           for scheme, minimum in result.minima.items()}}
                         for form, result in forms.items()} for key, forms in studies.items()},
        "worst_place_curves": {form: {scheme: [float(value) if math.isfinite(value) else None for value in curve]
                                      for scheme, curve in result.curves.items()}
                               for form, result in studies.get(floor.corner, {}).items()},
    }
    benches.publish(project / "runs", run_name, plan.engine_line, csv_rows, results, lines, pictures)
    for line in lines:
        out(line)
    return 1 if failed else 0
