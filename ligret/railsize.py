import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ligret import bench as benches
from ligret import datasheet as datasheets
from ligret import drv as retention
from ligret import engine as engines
from ligret import pool
from ligret import rail

BLOCK = "stbyrail"
PARAMS_FILE = Path("blocks/stbyrail/params.tcl")
SIGNOFF_FILE = Path("signoff/stbyrail.toml")
CELL_NETLIST = Path("build/cell6t/cell6t.ext.spice")
BENCH_DECK = Path("blocks/stbyrail/benches/rail.sp")
MAKE_TARGETS = ("blocks/stbyrail/netlist/stbyrail.spice", "blocks/stbyrail/benches/rail.sp")
DEFAULT_CELLS = retention.DEFAULT_CELLS
SIZED = ("upper_segments", "lower_segments", "header_fingers", "tail_w")

# LADDER
# res_high_po's nominal sheet resistance. The kit's model gives 7% more for a
# segment of 0.35 by 1000 um (995.9 against 928.6 kohm at tt and 27 C), so the
# ladder draws a little under its target.
SHEET_OHMS = 325
LADDER_CURRENT_A = 6e-9
RAIL_TOLERANCE_MV = 5
# The two legs hold at most 128 segments, some 40% over today's 90. At 6 nA
# that serves a Vret up to about 0.65 V, well above the Vret of our cell.
MOST_SEGMENTS = 128
# A halved upper leg moves the rail down by half of Vret less the reference,
# and it must leave the band by this much (architecture note, section Rail).
FAULT_CLEARANCE_MV = 30

# HEADER
HEADER_CORNER = "fs"
HEADER_TEMPERATURE_C = 125
HEADER_VDD_V = 1.62
HEADER_RAIL_FRACTION = 0.9
HEADER_FINGER = "XPH1"

# AMPLIFIER
TAIL_WIDTHS_UM = (4, 2, 1)
# The rail's design target for its draw (architecture note, section Rail).
DRAW_TARGET_NA = 25

REFERENCE_CORNER = "tt"
# Seed 1 gives signoff's mismatch samples.
SEED = 1


class BadInput(benches.BadInput):
    pass


class SizingFailed(RuntimeError):
    pass


@dataclass(frozen=True)
class Ladder:
    upper: int
    lower: int
    current_a: float
    rail_v: float


@dataclass(frozen=True)
class Row:
    limit: datasheets.Row
    at: dict

    @property
    def name(self) -> str:
        return self.limit.name


# ARITHMETIC
def least_vret(vret_v: float, floor_v: float, reference_v: float) -> float:
    """The least Vret a ladder can serve above REFERENCE_V with a band from FLOOR_V, so that a halved upper leg
    leaves the band by the fault clearance."""
    return reference_v + 2 * (vret_v - floor_v + FAULT_CLEARANCE_MV / 1000)


def ladder(vret_v: float, reference_v: float, segment_ohms: float, current_a: float = LADDER_CURRENT_A,
           tolerance_v: float = RAIL_TOLERANCE_MV / 1000, most: int = MOST_SEGMENTS) -> Ladder:
    """The least even lower leg, with the even upper leg nearest the ratio, that draws at most CURRENT_A at Vret
    and puts the rail within TOLERANCE_V of it; BadInput when that takes more than MOST segments."""
    ratio = vret_v / reference_v - 1
    if ratio <= 0:
        raise BadInput(f"Vret {vret_v:.3f} V lies at or below the reference {reference_v:.4f} V")
    for lower in range(2, most, 2):
        upper = 2 * round(ratio * lower / 2)
        if upper < 2 or upper + lower > most:
            continue
        drawn = vret_v / ((upper + lower) * segment_ohms)
        rail_v = reference_v * (1 + upper / lower)
        if drawn <= current_a and abs(rail_v - vret_v) <= tolerance_v:
            return Ladder(upper, lower, drawn, rail_v)
    raise BadInput(f"Vret {vret_v:.3f} V: no ladder of at most {most} segments of {segment_ohms / 1e3:.1f} kohm "
                   f"draws at most {current_a * 1e9:g} nA at Vret and puts the rail within "
                   f"{tolerance_v * 1000:g} mV of it (ratio {ratio:.4f} over the reference {reference_v:.4f} V)")


def fingers(load_a: float, finger_a: float) -> int:
    """The least count of header fingers that together carry LOAD_A, each carrying FINGER_A at the allowed drop."""
    if not (math.isfinite(load_a) and math.isfinite(finger_a)) or finger_a <= 0 or load_a < 0:
        raise SizingFailed(f"a header finger carries {finger_a:.4g} A for a load of {load_a:.4g} A")
    return max(1, math.ceil(load_a / finger_a))


def tail_width(draws: dict, target_na: float = DRAW_TARGET_NA) -> float | None:
    """The widest tail whose draw in nA is at or under TARGET_NA, or None."""
    passing = [width for width, draw in draws.items() if draw <= target_na]
    return max(passing) if passing else None


# PARAMS.TCL
SET_LINE = re.compile(r"(\s*set\s+)(\w+)(\s+)(\S+)(\s*)")


def read_params(path: Path, shown: Path) -> dict:
    if not path.is_file():
        raise BadInput(f"{shown}: not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = SET_LINE.fullmatch(line)
        if match:
            key = match.group(2)
            if key in values:
                raise BadInput(f"{shown}:{number}: a second {key}")
            values[key] = match.group(4)
    for key in SIZED + ("seg_w", "seg_l"):
        if key not in values:
            raise BadInput(f"{shown}: no {key}")
        try:
            number = float(values[key])
        except ValueError:
            raise BadInput(f"{shown}: {key} {values[key]!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise BadInput(f"{shown}: {key} {values[key]!r} is not a positive number")
    return values


def with_sizes(text: str, sizes: dict) -> str:
    """TEXT of params.tcl with the values of SIZES, every other byte as it was."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        match = SET_LINE.fullmatch(body)
        if match and match.group(2) in sizes:
            start, end = match.span(4)
            lines[index] = body[:start] + sizes[match.group(2)] + body[end:] + line[len(body):]
    return "".join(lines)


def size_text(value: float) -> str:
    return f"{value:g}"


# SIGNOFF ROWS
def signoff_rows(project: Path) -> list[Row]:
    """The [[spec]] rows of the rail's sign-off and of the limits file it includes, the limits file's first."""
    def load(relative) -> dict:
        path = project / relative
        if not path.is_file():
            raise BadInput(f"{relative}: not found")
        try:
            return tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise BadInput(f"{relative}: not readable TOML: {error}") from None

    own = load(SIGNOFF_FILE)
    included = own.get("include", [])
    tables = [load(name) for name in ([included] if isinstance(included, str) else included)] + [own]
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            rows.append(row_of(spec))
    if not rows:
        raise BadInput(f"{SIGNOFF_FILE}: no [[spec]] rows")
    return rows


def row_of(spec: dict) -> Row:
    """A row of the rail's sign-off: the datasheet's row and the conditions of its `at` table."""
    if not isinstance(spec, dict):
        raise BadInput(f"{SIGNOFF_FILE}: a row is not a table")
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise BadInput(f"{SIGNOFF_FILE}: row {spec.get('name')}: at is not a table")
    # The datasheet's reader judges the keys both files share; signoff's own
    # keys (at, reason, about) stay out of it.
    try:
        limit = datasheets._row({key: value for key, value in spec.items() if key in datasheets.ROW_KEYS},
                                str(SIGNOFF_FILE))
    except datasheets.DatasheetError as error:
        raise BadInput(str(error)) from None
    return Row(limit, at)


def at_text(at: dict) -> str:
    parts = []
    for key, values in at.items():
        values = values if isinstance(values, list) else [values]
        unit = {"temp": " C", "vdd": " V"}.get(key, "")
        parts.append(" and ".join(f"{value:g}{unit}" if isinstance(value, (int, float)) else str(value)
                                  for value in values))
    return ", ".join(parts)


def applies(row: Row, vdd: float, temperature: float) -> bool:
    """Whether ROW holds at VDD and TEMPERATURE, the conditions of the rail bench's corners."""
    known = {"temp": temperature, "vdd": vdd}
    for key, values in row.at.items():
        values = values if isinstance(values, list) else [values]
        if key not in known or not any(isinstance(value, (int, float)) and math.isclose(value, known[key])
                                       for value in values):
            return False
    return True


def judge(row: datasheets.Row, values: list) -> tuple[float, float | None, bool]:
    """The figure (and, for a two-sided 3-sigma row, its upper end) of ROW over VALUES, and whether it is met."""
    if row.statistic == "3sigma":
        stats = benches.statistics(values)
        low = stats["mean"] - 3 * stats["sigma"]
        high = stats["mean"] + 3 * stats["sigma"]
        met = (row.min is None or low >= row.min) and (row.max is None or high <= row.max)
        if row.min is not None and row.max is not None:
            return low, high, met
        return (low if row.min is not None else high), None, met
    if row.min is not None and row.max is None:
        figure = min(values)
    elif row.max is not None and row.min is None:
        figure = max(values)
    else:
        bad = [value for value in values if not row.met_by(value)]
        figure = bad[0] if bad else values[0]
    return figure, None, all(row.met_by(value) for value in values)


# NGSPICE
def library() -> Path:
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / \
        "sky130.lib.spice"


def run_deck(folder: Path, name: str, lines: list, sheet: datasheets.Datasheet, figures: tuple) -> dict:
    """FIGURES as the deck of LINES prints them, run as the own runner runs a bench."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, _ = engines.expand_libraries("\n".join(lines) + "\n")
    except engines.EngineError as error:
        raise SizingFailed(f"{name}: {error}") from None
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(engines.spiceinit_text(sheet.bench("rail")))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=engines.RUN_TIMEOUT_S, env=engines.ngspice_environment(sheet))
    except subprocess.TimeoutExpired:
        raise SizingFailed(f"{name}: ngspice ran past {engines.RUN_TIMEOUT_S} s") from None
    log = folder / f"{name}.out"
    log.write_text(result.stdout + result.stderr)
    error = engines.error_line(result.stderr) or engines.error_line(result.stdout)
    if result.returncode != 0 or error:
        raise SizingFailed(f"{name}: ngspice exited with {result.returncode}{': ' + error if error else ''} "
                           f"(log {log})")
    printed, unparsed, _ = engines.printed_figures(result.stdout)
    if unparsed:
        raise SizingFailed(f"{name}: unparsed figure line: {unparsed[0]} (log {log})")
    missing = [figure for figure in figures if figure not in printed or not math.isfinite(printed[figure])]
    if missing:
        raise SizingFailed(f"{name}: no finite {', '.join(missing)} (log {log})")
    return {figure: printed[figure] for figure in figures}


def reference_deck(netlist: Path, cell: Path, vdd: float, vret: float, cells: int) -> list:
    return [
        "* the rail in standby at tt, loaded by the bank at Vret",
        f".lib {library()} {REFERENCE_CORNER}",
        f".include {netlist}",
        f".include {cell}",
        ".temp 27",
        f".param vdd={vdd:g} vret={vret:g} cells={cells}",
        "xdut vdd 0 vrail stby stbyrail",
        "vvdd vdd 0 {vdd}",
        "vstby stby 0 {vdd}",
        "* The bank's standby current from one cell per state at Vret, bit lines at its",
        "* supply. The load draws it as a resistor of Vret over that current would.",
        "vbank bank 0 {vret}",
        "vstate0 bank cell0 0",
        "vstate1 bank cell1 0",
        "xstate0 cell0 cell0 0 cell0 0 cell6t",
        "xstate1 cell1 cell1 0 cell1 0 cell6t",
        ".nodeset v(xstate0.q)=0 v(xstate0.qb)={vret} v(xstate1.q)={vret} v(xstate1.qb)=0 v(vrail)={vret}",
        "bload vrail 0 i={(i(vstate0) + i(vstate1)) * cells / 2 * v(vrail) / vret}",
        ".option gmin=1e-15",
        ".control",
        "op",
        "let reference_v = v(xdut.ref)",
        "let rail_v = v(vrail)",
        "let cell_standby_a = (i(vstate0) + i(vstate1)) / 2",
        'echo "reference_v = $&reference_v"',
        'echo "rail_v = $&rail_v"',
        'echo "cell_standby_a = $&cell_standby_a"',
        ".endc",
        ".end",
    ]


def header_deck(finger: str, cell: Path) -> list:
    return [
        "* one header finger and the bank in active mode",
        f".lib {library()} {HEADER_CORNER}",
        f".include {cell}",
        f".temp {HEADER_TEMPERATURE_C:g}",
        f".param vdd={HEADER_VDD_V:g}",
        "vvdd vdd 0 {vdd}",
        "* The finger's gate at 0 V, as in active mode, and its drain at the least rail.",
        f"vdrain drain 0 {{{HEADER_RAIL_FRACTION:g} * vdd}}",
        f"xfinger drain 0 vdd vdd {finger}",
        "* The bank's active current from one cell per state, bit lines at the supply.",
        "vstate0 vdd cell0 0",
        "vstate1 vdd cell1 0",
        "xstate0 cell0 cell0 0 cell0 0 cell6t",
        "xstate1 cell1 cell1 0 cell1 0 cell6t",
        ".nodeset v(xstate0.q)=0 v(xstate0.qb)={vdd} v(xstate1.q)={vdd} v(xstate1.qb)=0",
        ".option gmin=1e-15",
        ".control",
        "op",
        "let finger_a = i(vdrain)",
        "let cell_active_a = (i(vstate0) + i(vstate1)) / 2",
        'echo "finger_a = $&finger_a"',
        'echo "cell_active_a = $&cell_active_a"',
        ".endc",
        ".end",
    ]


# STAGING
def stage(project: Path, folder: Path, sizes: dict) -> datasheets.Datasheet:
    """A copy of the rail's block and the extracted cell under FOLDER, with SIZES in its params.tcl."""
    if folder.exists():
        shutil.rmtree(folder)
    block = folder / "blocks" / BLOCK
    shutil.copytree(project / "blocks" / BLOCK, block)
    params = block / "params.tcl"
    params.write_text(with_sizes(params.read_text(), sizes))
    generator = block / "xschem" / "make_stbyrail.py"
    result = subprocess.run([sys.executable, str(generator)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()
        raise SizingFailed(f"make_stbyrail.py in {folder}: {last[-1] if last else f'exit {result.returncode}'}")
    (folder / CELL_NETLIST).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(project / CELL_NETLIST, folder / CELL_NETLIST)
    return datasheets.parse(block / "cace" / f"{BLOCK}.yaml", BLOCK)


def block_netlist(sheet: datasheets.Datasheet, folder: Path) -> Path:
    try:
        return engines.cell_netlist(sheet, folder)
    except engines.EngineError as error:
        raise SizingFailed(str(error)) from None


def finger_line(netlist: Path) -> str:
    """The model and sizes of the block's first header finger, as its netlist gives them."""
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == HEADER_FINGER and len(words) > 5:
            return " ".join(words[5:])
    raise SizingFailed(f"{netlist}: no header finger {HEADER_FINGER}")


def rail_bench_at_tt(sheet: datasheets.Datasheet, folder: Path, vdd: float) -> dict:
    runner = engines.OwnEngine(sheet, sheet.bench("rail"), "sizing runs the own runner")
    try:
        runner.prepare(folder)
    except engines.EngineError as error:
        raise SizingFailed(str(error)) from None
    [outcome] = runner.run_chunk([engines.Job(1, REFERENCE_CORNER, vdd, 27.0, None, SEED)], folder, lambda: None)
    if outcome.error:
        raise SizingFailed(f"rail bench in {folder}: {outcome.error}")
    return outcome.figures


# REQUEST
def prepare(project: Path, request) -> dict:
    """Everything the sizing needs, or BadInput before anything is run or written."""
    if request.drv_run:
        raise BadInput("--drv goes with --vret auto")
    cells = DEFAULT_CELLS if request.cells is None else request.cells
    if cells < 1:
        raise BadInput(f"--cells {cells}: at least one cell")
    vret = rail.read_vret(project / rail.VRET_FILE, rail.VRET_FILE)
    if vret.floor_mv >= vret.vret_mv:
        raise BadInput(f"{rail.VRET_FILE}: the floor {vret.floor_mv} mV lies at or above Vret {vret.vret_mv} mV")
    params = read_params(project / PARAMS_FILE, PARAMS_FILE)
    if not (project / CELL_NETLIST).is_file():
        raise BadInput(f"no {CELL_NETLIST}; make extract builds it")
    benches.require(("ngspice", "xschem", "make"))
    rows = signoff_rows(project)
    final = benches.Request(BLOCK, "rail", (), request.engine, None, SEED, None, None, request.workers)
    sheet, bench, chosen, jobs, corners, vdd, temperature = benches.prepare(project, final)
    return {"cells": cells, "vret": vret, "params": params, "rows": rows, "sheet": sheet, "bench": bench,
            "chosen": chosen, "jobs": jobs, "corners": corners, "vdd": vdd, "temperature": temperature}


def run_id(block: str, cells: int, engine_name: str) -> str:
    return f"rail-{block}-size-cells{cells}-{engine_name}"


def run(project: Path, request, out=print) -> int:
    setting = prepare(project, request)
    identifier = run_id(request.block, setting["cells"], setting["chosen"].name)
    scratch = project / "build" / "runs" / identifier
    if scratch.exists():
        shutil.rmtree(scratch)
    workers = min(request.workers, pool.cores())
    try:
        sizes, sizing = size(project, setting, scratch, workers, out)
        write_sizes(project, setting["params"], sizes, out)
    except SizingFailed as error:
        out(f"sizing failed: {error}")
        return 1
    return verify(project, setting, sizes, sizing, identifier, scratch, workers, out)


# SIZING
def size(project: Path, setting: dict, scratch: Path, workers: int, out) -> tuple[dict, dict]:
    cells, vdd = setting["cells"], setting["vdd"]
    vret_v, floor_v = setting["vret"].vret_mv / 1000, setting["vret"].floor_mv / 1000
    cell = project / CELL_NETLIST
    params = setting["params"]

    # Reference
    committed = stage(project, scratch / "committed", {})
    netlist = block_netlist(committed, scratch / "committed" / "netlist")
    finger = finger_line(netlist)
    measured = run_deck(scratch / "reference", "reference", reference_deck(netlist, cell, vdd, vret_v, cells),
                        committed, ("reference_v", "rail_v", "cell_standby_a"))
    reference_v = measured["reference_v"]
    bank_standby_a = cells * measured["cell_standby_a"]

    # Ladder
    least = least_vret(vret_v, floor_v, reference_v)
    if vret_v < least:
        raise BadInput(f"Vret {vret_v:.3f} V lies below {least:.3f} V, the reference {reference_v:.4f} V at tt plus "
                       f"twice the band's half-width and {FAULT_CLEARANCE_MV} mV, so a halved upper leg would not "
                       f"leave the band")
    segment_ohms = SHEET_OHMS * float(params["seg_l"]) / float(params["seg_w"])
    chosen = ladder(vret_v, reference_v, segment_ohms)
    out(f"vret: {vret_v:.3f} V, floor {floor_v:.3f} V ({rail.VRET_FILE})")
    out(f"bank: {cells} cells")
    out(f"reference: {reference_v * 1000:.2f} mV at tt, 27 C, {vdd:g} V (bank {bank_standby_a * 1e9:.2f} nA at Vret)")
    out(f"ladder: upper {chosen.upper}, lower {chosen.lower} segments, {chosen.current_a * 1e9:.2f} nA at Vret "
        f"({SHEET_OHMS} ohm per square), rail {chosen.rail_v * 1000:.1f} mV from the reference")

    # Header
    loaded = run_deck(scratch / "header", "header", header_deck(finger, cell), committed, ("finger_a", "cell_active_a"))
    bank_active_a = cells * loaded["cell_active_a"]
    count = fingers(bank_active_a, loaded["finger_a"])
    where = f"{HEADER_CORNER}, {HEADER_TEMPERATURE_C:g} C, {HEADER_VDD_V:g} V"
    drop_mv = (1 - HEADER_RAIL_FRACTION) * HEADER_VDD_V * 1000
    out(f"header: bank {bank_active_a * 1e6:.2f} uA in active mode, one finger {loaded['finger_a'] * 1e6:.2f} uA "
        f"at a {drop_mv:.0f} mV drop, at {where}: {count} fingers")

    # Tail
    sizes = {"upper_segments": str(chosen.upper), "lower_segments": str(chosen.lower), "header_fingers": str(count)}

    def draw(width):
        folder = scratch / f"tail-{size_text(width)}"
        staged = stage(project, folder, {**sizes, "tail_w": size_text(width)})
        return rail_bench_at_tt(staged, folder / "bench", vdd)["draw_na"]

    with ThreadPoolExecutor(max_workers=workers) as executor:
        draws = dict(zip(TAIL_WIDTHS_UM, executor.map(draw, TAIL_WIDTHS_UM)))
    width = tail_width(draws)
    listed = ", ".join(f"{draws[item]:.2f} nA at {size_text(item)} um" for item in TAIL_WIDTHS_UM)
    if width is None:
        raise SizingFailed(f"no tail width draws at most {DRAW_TARGET_NA} nA at tt, 27 C, {vdd:g} V ({listed})")
    out(f"tail: draw {listed} at tt, 27 C, {vdd:g} V, against {DRAW_TARGET_NA} nA: {size_text(width)} um")
    sizes["tail_w"] = size_text(width)

    # Confirmation
    final = stage(project, scratch / "final", sizes)
    confirmed = run_deck(scratch / "confirm", "confirm",
                         reference_deck(block_netlist(final, scratch / "final" / "netlist"), cell, vdd, vret_v, cells),
                         final, ("reference_v", "rail_v", "cell_standby_a"))
    error_mv = (confirmed["rail_v"] - vret_v) * 1000
    line = (f"rail {confirmed['rail_v'] * 1000:.1f} mV at tt, 27 C, {vdd:g} V with these sizes, {error_mv:+.1f} mV "
            f"from Vret")
    if abs(error_mv) > RAIL_TOLERANCE_MV:
        raise SizingFailed(f"{line}, outside {RAIL_TOLERANCE_MV} mV")
    out(f"confirmed: {line}, within {RAIL_TOLERANCE_MV} mV")
    sizing = {
        "reference_v": reference_v, "committed_rail_v": measured["rail_v"], "bank_standby_a": bank_standby_a,
        "segment_ohms": segment_ohms, "ladder_current_a": chosen.current_a, "predicted_rail_v": chosen.rail_v,
        "header_place": where, "bank_active_a": bank_active_a, "finger_a": loaded["finger_a"],
        "tail_draw_na": {size_text(item): draws[item] for item in TAIL_WIDTHS_UM},
        "confirmed_rail_v": confirmed["rail_v"],
    }
    return sizes, sizing


def write_sizes(project: Path, params: dict, sizes: dict, out) -> None:
    path = project / PARAMS_FILE
    # Bytes, not text, so that no line ending changes on the way.
    before = path.read_bytes().decode()
    after = with_sizes(before, sizes)
    changes = [f"{key} {params[key]} to {sizes[key]}" for key in SIZED if float(params[key]) != float(sizes[key])]
    if after != before:
        path.write_bytes(after.encode())
    out(f"{PARAMS_FILE}: " + ("; ".join(changes) if changes else "unchanged"))
    try:
        result = subprocess.run(["make", "-C", str(project), *MAKE_TARGETS], capture_output=True, text=True,
                                timeout=600)
    except subprocess.TimeoutExpired:
        raise SizingFailed(f"make {' '.join(MAKE_TARGETS)} ran past 600 s") from None
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()
        raise SizingFailed(f"make {' '.join(MAKE_TARGETS)}: {last[-1] if last else f'exit {result.returncode}'}")
    out(f"made {', '.join(MAKE_TARGETS)}")


# VERIFICATION
def bench_bank(project: Path) -> int | None:
    match = re.search(r"(?m)^\.param\s+cells\s*=\s*(\d+)\s*$", (project / BENCH_DECK).read_text()) \
        if (project / BENCH_DECK).is_file() else None
    return int(match.group(1)) if match else None


def table(header: list, entries: list, left: tuple = (0,)) -> list:
    """Lines of a plain table, the columns LEFT flush left and the others flush right."""
    widths = [max(len(str(entry[column])) for entry in [header, *entries]) for column in range(len(header))]
    return ["  ".join(str(value).ljust(width) if column in left else str(value).rjust(width)
                      for column, (value, width) in enumerate(zip(entry, widths))).rstrip()
            for entry in [header, *entries]]


def judge_rows(rows: list, corners: tuple, outcomes: list, figures: tuple, vdd: float, temperature: float):
    """The rows table, its notes, each row's verdict by corner, and the binding rows missed."""
    nominal = {outcome.job.corner: outcome for outcome in outcomes if outcome.job.sample is None}
    entries, notes, verdicts, missed = [], [], [], []
    for row in rows:
        label = row.name + (" (stretch)" if row.limit.stretch else "")
        if not row.limit.figure.startswith("rail."):
            notes.append(f"{label}: {row.limit.figure} is no figure of the rail bench, not run here")
            continue
        if not applies(row, vdd, temperature):
            notes.append(f"{label}: at {at_text(row.at)}, not run here")
            continue
        figure = row.limit.bench_figure
        texts, met, judged = [], True, 0
        for corner in corners:
            if row.limit.corners is not None and corner not in row.limit.corners:
                texts.append("-")
                continue
            if row.limit.samples is None:
                runs = [nominal[corner]] if corner in nominal else []
            else:
                runs = [outcome for outcome in outcomes if outcome.job.corner == corner
                        and outcome.job.sample is not None and outcome.job.sample <= row.limit.samples]
            values = [outcome.figures[figure] for outcome in runs if outcome.error is None and figure in outcome.figures]
            wanted = row.limit.samples or 1
            if figure not in figures or len(values) < wanted:
                texts.append("not run")
                notes.append(f"{label}: {len(values)} of {wanted} runs at {corner} gave {figure}")
                met = False
                verdicts.append({"row": row.name, "corner": corner, "verdict": "not judged"})
                continue
            value, upper, here = judge(row.limit, values)
            judged += 1
            met = met and here
            texts.append(f"{value:.4g}" + (f" to {upper:.4g}" if upper is not None else ""))
            verdicts.append({"row": row.name, "corner": corner, "figure": value, "upper": upper,
                             "samples": row.limit.samples, "statistic": row.limit.statistic,
                             "verdict": "met" if here else "unmet"})
        if not judged:
            met = False
            notes.append(f"{label}: no corner of the datasheet is a corner of the row")
        if row.limit.samples is not None:
            how = "mean less and plus 3 sigma" if row.limit.statistic == "3sigma" else "worst"
            notes.append(f"{label}: {how} of {row.limit.samples} mismatch samples (seed {SEED})")
        verdict = ("met" if met else "unmet") + (" (stretch)" if row.limit.stretch else "")
        entries.append([label, row.limit.limit_text(), *texts, verdict])
        if not met and not row.limit.stretch:
            missed.append(row.name)
    return entries, notes, verdicts, missed


def verify(project: Path, setting: dict, sizes: dict, sizing: dict, identifier: str, scratch: Path, workers: int,
           out) -> int:
    bench, chosen, rows = setting["bench"], setting["chosen"], setting["rows"]
    corners, vdd, temperature = setting["corners"], setting["vdd"], setting["temperature"]
    jobs = list(setting["jobs"])
    sampled = {}
    for row in rows:
        if row.limit.figure.startswith("rail.") and applies(row, vdd, temperature) and row.limit.samples:
            for corner in row.limit.corners or corners:
                if corner in corners:
                    sampled[corner] = max(sampled.get(corner, 0), row.limit.samples)
    for corner, count in sampled.items():
        jobs += engines.make_jobs([corner], vdd, temperature, count, SEED, start=len(jobs) + 1)
    progress = pool.Progress(f"ligret rail {BLOCK}", len(jobs))
    outcomes = pool.run(chosen, jobs, scratch / "bench", workers, progress)

    lines = [chosen.line]
    bank = bench_bank(project)
    lines.append(f"the rail bench's bank: {bank or 'not stated in ' + str(BENCH_DECK)} cells"
                 + ("" if bank == setting["cells"] else f", not the {setting['cells']} cells sized for"))
    lines.append(f"figures at {vdd:g} V and {temperature:g} C with nominal resistors and capacitors, run {identifier}")
    nominal = {outcome.job.corner: outcome for outcome in outcomes if outcome.job.sample is None}
    lines += table(["corner", *bench.figures],
                   [[corner, *(f"{nominal[corner].figures[name]:.4g}" if corner in nominal
                               and name in nominal[corner].figures else "failed" for name in bench.figures)]
                    for corner in corners])
    entries, notes, verdicts, missed = judge_rows(rows, corners, outcomes, bench.figures, vdd, temperature)
    lines.append(f"rows of {SIGNOFF_FILE} and the limits file it includes")
    lines += table(["row", "limit", *corners, "verdict"], entries, left=(0, 1, len(corners) + 2))
    lines += notes
    failed = [outcome for outcome in outcomes if outcome.error]
    for outcome in failed:
        lines.append(f"failed: run {outcome.job.index}, {outcome.job.label}: {outcome.error}")
    if missed:
        lines.append(f"missed at {temperature:g} C: {', '.join(missed)}")
    lines.append(f"runs: {len(outcomes)}, failed: {len(failed)}, report: runs/{identifier}/")
    for line in lines:
        out(line)

    report = {
        "engine": chosen.line.removeprefix("engine: "),
        "models": chosen.notes,
        "block": BLOCK,
        "cells": setting["cells"],
        "bench_cells": bank,
        "vret_v": setting["vret"].vret_mv / 1000,
        "floor_v": setting["vret"].floor_mv / 1000,
        "sizes": {key: {"before": setting["params"][key], "after": sizes[key]} for key in SIZED},
        "sizing": sizing,
        "corners": list(corners),
        "vdd": vdd,
        "temperature": temperature,
        "rows": verdicts,
        "missed": missed,
        "runs": len(outcomes),
        "failed": len(failed),
        "results": [
            {"run": outcome.job.index, "corner": outcome.job.corner, "section": outcome.job.section,
             "sample": outcome.job.sample, "ngspice_seed": outcome.job.seed, "error": outcome.error,
             "figures": outcome.figures}
            for outcome in outcomes
        ],
    }
    benches.write_report(project / "runs", identifier, lines, report, bench, outcomes, chosen.line)
    return 1 if missed or failed else 0
