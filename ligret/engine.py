import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ligret.datasheet import Bench, Datasheet

# Sample i of seed S runs with ngspice seed (S - 1) * SEED_STRIDE + i, so that
# seed 1 gives signoff's samples 1, 2, ... and other seeds give disjoint sets.
SEED_STRIDE = 100000
MAX_SAMPLES = SEED_STRIDE - 1
# A hung ngspice fails its run instead of holding the pool.
RUN_TIMEOUT_S = 1800
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"(?i)\berror\b|no such command|failed!|fatal")
PLACEHOLDER = re.compile(r"CACE\{([^}]+)\}")
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class EngineError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    index: int
    corner: str
    vdd: float
    temperature: float
    sample: int | None
    seed: int
    # Conditions of the datasheet beyond corner, supply, temperature and seed.
    extra: tuple = ()

    @property
    def section(self) -> str:
        # The kit's combined library holds each corner with mismatch as CORNER_mm.
        return self.corner if self.sample is None else f"{self.corner}_mm"

    @property
    def label(self) -> str:
        sample = "nominal" if self.sample is None else f"sample {self.sample} (seed {self.seed})"
        extra = "".join(f" {name}={value}" for name, value in self.extra)
        return f"{self.corner} {self.temperature:g} C {self.vdd:g} V{extra} {sample}"


@dataclass
class Outcome:
    job: Job
    figures: dict = field(default_factory=dict)
    error: str | None = None
    folder: Path | None = None


def ngspice_seed(seed: int, sample: int) -> int:
    if seed < 1 or not 1 <= sample <= MAX_SAMPLES:
        raise ValueError(f"seed {seed} sample {sample} outside 1.. and 1..{MAX_SAMPLES}")
    return (seed - 1) * SEED_STRIDE + sample


def make_jobs(corners, vdd: float, temperature: float, mc: int | None, seed: int, extra=(), start: int = 1) -> list[Job]:
    jobs = []
    for corner in corners:
        if mc is None:
            jobs.append(Job(start + len(jobs), corner, vdd, temperature, None, seed, tuple(extra)))
        else:
            for sample in range(1, mc + 1):
                jobs.append(Job(start + len(jobs), corner, vdd, temperature, sample, ngspice_seed(seed, sample),
                                tuple(extra)))
    return jobs


def cace_status() -> tuple[str | None, str]:
    """CACE's version when `import cace` works, else None and the reason."""
    try:
        spec = importlib.util.find_spec("cace")
    except (ImportError, ValueError) as error:
        return None, str(error)
    if spec is None:
        return None, "No module named 'cace'"
    try:
        import cace
    except Exception as error:  # an installed CACE that fails to import is as good as none
        return None, f"{type(error).__name__}: {error}"
    return str(getattr(cace, "__version__", "unknown")), ""


# PARSING
def error_line(text: str) -> str | None:
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def printed_figures(stdout: str) -> tuple[dict, list[str], dict]:
    """Figures printed as `name = number`, the lines of that form that are not
    numbers, and the names printed more than once with unequal values (a bench
    measures some names once per state; the datasheet's own figures must be
    printed once)."""
    figures, unparsed, repeated = {}, [], {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if re.fullmatch(NUMBER, value):
            if name in figures and figures[name] != float(value):
                repeated.setdefault(name, [figures[name]]).append(float(value))
            figures[name] = float(value)
        elif not value.startswith("("):
            unparsed.append(line.strip())
    return figures, unparsed, repeated


def data_figures(text: str, variables) -> dict:
    """The one row of a CACE ascii data file, by the datasheet's variables."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) > 1:
        raise EngineError(f"data file has {len(rows)} rows, where the bench writes one")
    tokens = rows[0] if rows else []
    if len(tokens) != len(variables):
        raise EngineError(f"data file has {len(tokens)} values for {len(variables)} variables: {' '.join(tokens)}")
    figures = {}
    for name, token in zip(variables, tokens):
        if name is None:
            continue
        if not re.fullmatch(NUMBER, token):
            raise EngineError(f"data file gives {name} as {token!r}, not a number")
        figures[name] = float(token)
    return figures


def run_script(bench: Bench, figures: dict, conditions: dict) -> dict:
    if bench.script is None:
        return {}
    from importlib.machinery import SourceFileLoader

    try:
        module = SourceFileLoader(f"ligret_script_{bench.name}", str(bench.script)).load_module()
        values = module.postprocess({name: [value] for name, value in figures.items()}, conditions)
    except Exception as error:
        raise EngineError(f"script {bench.script.name}: {type(error).__name__}: {error}") from None
    result = {}
    for name in bench.script_variables:
        if name not in values or len(values[name]) != 1:
            raise EngineError(f"script {bench.script.name} gave no single value of {name}")
        result[name] = float(values[name][0])
    return result


def check_figures(bench: Bench, figures: dict) -> None:
    missing = [name for name in bench.figures if name not in figures]
    if missing:
        raise EngineError(f"no figure {', '.join(missing)}")
    bad = [name for name in bench.figures if not math.isfinite(figures[name])]
    if bad:
        raise EngineError(f"figure {', '.join(bad)} is not finite")


# SUBSTITUTION
# CACE hands a condition to the deck in the base unit of its datasheet unit, so
# 50 of a condition in mV reaches the deck as 0.05. The own runner converts the
# same way, with CACE's arithmetic, so that both engines write the same deck.
PREFIXES = {"T": 1e12, "G": 1e9, "MEG": 1e6, "meg": 1e6, "M": 1e6, "k": 1e3, "K": 1e3, "m": 1e-3, "u": 1e-6,
            "\u00b5": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
BASE_UNIT = re.compile("[Vv]|[Aa]|[Ss]|[Ff]|\u03a9|[Oo]hms?|[Hh]z|[Ww]|\u00b0?[CcKk]")


def deck_value(value, unit: str | None) -> str:
    """VALUE of a condition in UNIT as CACE writes it into the deck."""
    text = str(value)
    if not unit or BASE_UNIT.fullmatch(unit):
        return text
    for prefix, scale in PREFIXES.items():
        if unit.startswith(prefix) and BASE_UNIT.fullmatch(unit[len(prefix):]):
            try:
                number = int(text)
            except ValueError:
                try:
                    number = float(text)
                except ValueError:
                    raise EngineError(f"condition value {text!r} in {unit} is not a number") from None
            return str(number * scale)
    raise EngineError(f"condition unit {unit!r}: no unit that the own runner converts as CACE does")


def conditions_of(job: Job, datasheet: Datasheet, bench: Bench, folder: Path, dut: Path, index: int) -> dict:
    pdk_root = os.environ.get("PDK_ROOT", "")

    def unit(name):
        condition = datasheet.conditions.get(name)
        return condition.get("unit") if isinstance(condition, dict) else None

    typical = {name: deck_value(condition["typical"], unit(name)) for name, condition in datasheet.conditions.items()
               if isinstance(condition, dict) and "typical" in condition}
    return {
        **typical,
        **{name: deck_value(value, unit(name)) for name, value in job.extra},
        "corner": job.section,
        "vdd": f"{job.vdd:g}",
        "temperature": f"{job.temperature:g}",
        "seed": str(job.seed),
        "filename": bench.template.stem,
        "templates": str(bench.template.parent),
        "root": str(datasheet.root),
        "simpath": str(folder),
        "DUT_name": datasheet.block,
        "netlist_source": "schematic",
        "jobs": "1",
        "N": str(index),
        "DUT_path": str(dut),
        "include_DUT": str(dut),
        "PDK_ROOT": pdk_root,
        "PDK": datasheet.raw.get("PDK", ""),
        # CACE draws this from the clock. The own runner keeps it fixed.
        "random": str(job.seed),
    }


def substitute(text: str, conditions: dict) -> str:
    unknown = sorted({name for name in PLACEHOLDER.findall(text) if name.split("=")[0] not in conditions})
    if unknown:
        raise EngineError(f"the testbench uses conditions that nothing sets: {', '.join(unknown)}")
    return PLACEHOLDER.sub(lambda match: conditions[match.group(1).split("=")[0]], text)


def expand_libraries(text: str) -> tuple[str, list[str]]:
    """Replace each `.lib FILE SECTION` by the lines of that section, includes made absolute."""
    notes = []

    def section(match):
        library, name = Path(match.group(1)), match.group(2)
        try:
            lines = library.read_text().splitlines()
        except OSError as error:
            raise EngineError(f"model library {library}: {error.strerror}") from None
        body, inside = [], False
        for line in lines:
            words = line.split()
            if words[:2] == [".lib", name]:
                inside = True
            elif words[:2] == [".endl", name]:
                break
            elif inside:
                if words[:1] == [".include"]:
                    line = f".include {(library.parent / words[1].strip(chr(34) + chr(39))).resolve()}"
                elif words[:1] == [".lib"]:
                    raise EngineError(f"model library {library}: section {name} holds a .lib line")
                body.append(line)
        else:
            raise EngineError(f"model library {library} has no section {name}")
        includes = sum(1 for line in body if line.startswith(".include"))
        notes.append(f".lib {library} {name} expanded into its {includes} .include lines")
        return "\n".join(body)

    return LIB_LINE.sub(section, text), notes


def ngspice_environment(datasheet: Datasheet) -> dict:
    # Set ROOT to the project's root, as signoff gives it to a deck, so that a
    # bench's include of $ROOT/... serves under signoff and both engines alike.
    # ngspice reads environment variables in include paths.
    return {**os.environ, "ROOT": str(datasheet.project)}


def spiceinit_text(bench: Bench) -> str:
    text = bench.spiceinit.read_text() if bench.spiceinit else "set ngbehavior=hsa\nset ng_nomodcheck\n"
    # The pool runs one ngspice per worker, so each takes one thread.
    return text.rstrip("\n") + "\nset num_threads=1\n"


# NETLISTING
def xschem_netlist(schematic: Path, out: Path, name: str, library_paths, rcfile: Path | None, tcl: str = "") -> Path:
    """Netlist SCHEMATIC into OUT/NAME as CACE does, and fail when xschem makes nothing."""
    command = ["xschem", "-n", "-s", "-r", "-x", "-q"]
    tcl_lines = [f"append XSCHEM_LIBRARY_PATH :{path}" for path in library_paths]
    if tcl:
        tcl_lines.append(tcl)
    if tcl_lines:
        command += ["--tcl", " ; ".join(tcl_lines)]
    if rcfile is not None:
        command += ["--rcfile", str(rcfile)]
    command += ["-o", str(out), "-N", name, str(schematic)]
    target = out / name
    target.unlink(missing_ok=True)
    # xschem needs $HOME/.xschem, which an empty HOME lacks.
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True, timeout=300)
    (out / f"{name}.xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise EngineError(f"xschem could not netlist {schematic} (exit {result.returncode}, log {out / (name + '.xschem.log')})")
    text = target.read_text()
    if "IS MISSING" in text:
        raise EngineError(f"xschem netlisted {schematic} with a missing symbol")
    return target


def cell_netlist(datasheet: Datasheet, out: Path) -> Path:
    # As CACE does: the cell from its schematic, through the cell's own xschemrc.
    schematic = datasheet.folder("schematic") / f"{datasheet.block}.sch"
    rcfile = schematic.parent / "xschemrc"
    if not rcfile.is_file():
        rcfile = kit_xschemrc()
    out.mkdir(parents=True, exist_ok=True)
    return xschem_netlist(schematic, out, f"{datasheet.block}.spice", [], rcfile, "set top_is_subckt 1")


def kit_xschemrc() -> Path:
    return Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "xschem" / "xschemrc"


def primitive_symbol(datasheet: Datasheet, out: Path) -> None:
    # The testbench sees the cell as a primitive and includes its netlist.
    symbol = datasheet.folder("schematic") / f"{datasheet.block}.sym"
    text = symbol.read_text()
    (out / symbol.name).write_text(text.replace("type=subcircuit", "type=primitive"))


def flat_probes(text: str) -> str:
    """The deck's probes of nodes inside the DUT's instances, renamed for a flat extracted netlist.

    Magic names a node of a flattened instance after its label in the top cell,
    so the array's xr0c0_Q stands where the schematic has xr0c0.q.
    """
    return re.sub(r"\bxdut\.(\w+)\.(\w+)\b", r"xdut.\1_\2", text)


# OWN ENGINE
class OwnEngine:
    name = "own"

    def __init__(self, datasheet: Datasheet, bench: Bench, reason: str, cell: Path | None = None):
        self.datasheet, self.bench = datasheet, bench
        self.line = f"engine: own ({reason})"
        self.notes: list[str] = []
        self.netlist_text = ""
        # A cell netlist from elsewhere, such as the extracted one, replaces the schematic's.
        self.cell = cell
        self.dut: Path | None = None

    def prepare(self, folder: Path) -> None:
        netlists = folder / "netlist"
        netlists.mkdir(parents=True, exist_ok=True)
        if self.cell is None:
            self.dut = cell_netlist(self.datasheet, netlists / "schematic")
        else:
            if not self.cell.is_file():
                raise EngineError(f"no cell netlist {self.cell}")
            (netlists / "layout").mkdir(exist_ok=True)
            self.dut = Path(shutil.copy(self.cell, netlists / "layout" / f"{self.datasheet.block}.spice"))
        shutil.copy(self.bench.template, netlists / self.bench.template.name)
        primitive_symbol(self.datasheet, netlists)
        deck = xschem_netlist(netlists / self.bench.template.name, netlists, f"{self.bench.template.stem}.spice",
                              [netlists, self.bench.template.parent], kit_xschemrc())
        self.netlist_text = deck.read_text() if self.cell is None else flat_probes(deck.read_text())

    def run_chunk(self, jobs, folder: Path, tick) -> list[Outcome]:
        outcomes = []
        for job in jobs:
            outcome = Outcome(job, folder=folder / f"job-{job.index:05d}")
            try:
                outcome.figures = self.run_job(job, outcome.folder)
            except EngineError as error:
                outcome.error = str(error)
            except subprocess.TimeoutExpired:
                outcome.error = f"ngspice ran past {RUN_TIMEOUT_S} s"
            outcomes.append(outcome)
            tick()
        return outcomes

    def run_job(self, job: Job, folder: Path) -> dict:
        folder.mkdir(parents=True, exist_ok=True)
        conditions = conditions_of(job, self.datasheet, self.bench, folder, self.dut, 0)
        text, notes = expand_libraries(substitute(self.netlist_text, conditions))
        for note in notes:
            if note not in self.notes:
                self.notes.append(note)
        deck = folder / f"{self.bench.template.stem}.spice"
        deck.write_text(text)
        (folder / ".spiceinit").write_text(spiceinit_text(self.bench))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S, env=ngspice_environment(self.datasheet))
        (folder / "ngspice_stdout.out").write_text(result.stdout)
        (folder / "ngspice_stderr.out").write_text(result.stderr)
        return judge_run(self.bench, result.returncode, result.stdout, result.stderr, None, conditions)


def judge_run(bench: Bench, returncode: int, stdout: str, stderr: str, data: str | None, conditions: dict) -> dict:
    """The figures of one run, or EngineError with the first reason it failed."""
    error = error_line(stderr) or error_line(stdout)
    if returncode != 0:
        raise EngineError(f"ngspice exited with {returncode}" + (f": {error}" if error else ""))
    if error:
        raise EngineError(f"ngspice error: {error}")
    printed, unparsed, repeated = printed_figures(stdout)
    if unparsed:
        raise EngineError(f"unparsed figure line: {unparsed[0]}")
    twice = [name for name in bench.variables if name in repeated]
    if twice:
        values = ", ".join(f"{value:g}" for value in repeated[twice[0]])
        raise EngineError(f"figure {twice[0]} printed with unequal values: {values}")
    if data is None:
        figures = {name: printed[name] for name in bench.variables if name and name in printed}
    else:
        figures = data_figures(data, bench.variables)
    figures.update(run_script(bench, figures, conditions))
    check_figures(bench, figures)
    return figures


# CACE ENGINE
class CaceEngine:
    name = "cace"

    def __init__(self, datasheet: Datasheet, bench: Bench, version: str):
        self.datasheet, self.bench = datasheet, bench
        self.line = f"engine: cace {version}"
        self.notes: list[str] = []

    def prepare(self, folder: Path) -> None:
        folder.mkdir(parents=True, exist_ok=True)

    def stage(self, folder: Path, jobs) -> Path:
        """A copy of the block for one CACE run, whose datasheet holds this bench at these conditions."""
        root = folder / "project"
        if root.exists():
            shutil.rmtree(root)
        sheet = self.datasheet
        paths = sheet.paths
        for key in ("templates", "schematic"):
            shutil.copytree(sheet.folder(key), root / paths[key])
        if "scripts" in paths and sheet.folder("scripts").is_dir():
            shutil.copytree(sheet.folder("scripts"), root / paths["scripts"])
        # A block of other blocks (the array) finds their symbols and schematics
        # through its xschemrc, in the folders beside its own.
        for sibling in sorted(sheet.root.parent.glob("*/xschem")):
            if sibling.parent != sheet.root:
                shutil.copytree(sibling, folder / sibling.parent.name / "xschem")
        # Benches that need Vret include it from the rail's folder beside the block.
        vret = sheet.root.parent / "stbyrail" / "vret.spice"
        if vret.is_file():
            (folder / "stbyrail").mkdir(parents=True, exist_ok=True)
            shutil.copy(vret, folder / "stbyrail" / "vret.spice")
        if self.bench.spiceinit is not None:
            target = root / self.bench.spiceinit.relative_to(sheet.root)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(self.bench.spiceinit, target)
        raw = yaml.safe_load(sheet.path.read_text())
        raw.pop("tools", None)
        parameter = raw["parameters"][self.bench.name]
        parameter.pop("rows", None)
        parameter.pop("conditions", None)
        raw["parameters"] = {self.bench.name: parameter}
        first = jobs[0]
        raw["paths"] = {key: value for key, value in paths.items() if key != "layout"}
        raw["paths"]["runs"] = "runs"
        conditions = raw["default_conditions"]
        conditions["corner"] = {"enumerate": list(dict.fromkeys(job.section for job in jobs))}
        conditions["vdd"] = {**conditions.get("vdd", {}), "typical": first.vdd}
        conditions["temperature"] = {**conditions.get("temperature", {}), "typical": first.temperature}
        conditions["seed"] = {key: value for key, value in conditions.get("seed", {}).items() if key != "typical"}
        conditions["seed"]["enumerate"] = list(dict.fromkeys(job.seed for job in jobs))
        for name, value in first.extra:
            if name not in conditions:
                raise EngineError(f"{sheet.path}: no default condition {name}")
            conditions[name] = {**conditions[name], "typical": value}
        target = root / sheet.path.relative_to(sheet.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(yaml.safe_dump(raw, sort_keys=False))
        return target

    def run_chunk(self, jobs, folder: Path, tick) -> list[Outcome]:
        # CACE runs every corner with every seed of its datasheet. Runs without
        # mismatch share one seed, so their corners go in one CACE run.
        groups = {}
        for job in jobs:
            section = None if job.sample is None else job.section
            groups.setdefault((section, job.vdd, job.temperature, job.extra), []).append(job)
        outcomes = []
        for number, group in enumerate(groups.values(), start=1):
            outcomes += self.run_group(group, folder / f"group-{number}", tick)
        return outcomes

    def run_group(self, jobs, folder: Path, tick) -> list[Outcome]:
        folder.mkdir(parents=True, exist_ok=True)
        sheet = self.stage(folder, jobs)
        root = sheet.parent / self.datasheet.paths["root"]
        log = folder / "cace.log"
        command = [sys.executable, "-m", "cace", str(sheet.relative_to(folder)), "-p", self.bench.name,
                   "-s", "schematic", "--sequential", "--no-plot", "--no-progress-bar", "-j", "1"]
        reported = set()
        by_condition = {(job.section, job.seed): job for job in jobs}
        outcomes = {}
        with log.open("w") as stream:
            process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                       env=ngspice_environment(self.datasheet))
            start = time.monotonic()
            while process.poll() is None:
                time.sleep(0.5)
                if time.monotonic() - start > RUN_TIMEOUT_S * len(jobs):
                    process.kill()
                    process.wait()
                    break
                for run in self.finished_runs(root):
                    if run not in reported:
                        reported.add(run)
                        tick()
            returncode = process.returncode
        for run in self.finished_runs(root):
            outcome = self.read_run(run, by_condition)
            if outcome is None:
                continue
            key = (outcome.job.section, outcome.job.seed)
            if key in outcomes:
                outcome.error = "CACE ran this corner and seed twice"
            outcomes[key] = outcome
            if run not in reported:
                tick()
        for job in jobs:
            if (job.section, job.seed) not in outcomes:
                outcomes[(job.section, job.seed)] = Outcome(
                    job, folder=folder, error=f"CACE left no run of it (exit {returncode}, log {log})")
                tick()
        return [outcomes[(job.section, job.seed)] for job in jobs]

    def finished_runs(self, root: Path) -> list[Path]:
        runs = root / "runs"
        return sorted(path.parent for path in runs.glob(f"RUN_*/parameters/{self.bench.name}/run_*/ngspice_stdout.out"))

    def read_run(self, run: Path, by_condition: dict) -> Outcome | None:
        try:
            conditions = yaml.safe_load((run / "conditions.yaml").read_text())
            key = (str(conditions["corner"]), int(conditions["seed"]))
        except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
            job = next(iter(by_condition.values()))
            return Outcome(job, folder=run, error=f"CACE run {run} has no readable conditions ({error})")
        job = by_condition.get(key)
        if job is None:
            return None
        outcome = Outcome(job, folder=run)
        stdout = _read(run / "ngspice_stdout.out")
        stderr = _read(run / "ngspice_stderr.out")
        data_file = run / f"{self.bench.template.stem}_{conditions['N']}{self.bench.suffix}"
        try:
            if not data_file.is_file():
                raise EngineError(f"CACE run has no data file {data_file.name}" +
                                  (f": {error_line(stderr)}" if error_line(stderr) else ""))
            outcome.figures = judge_run(self.bench, 0, stdout, stderr, data_file.read_text(), conditions)
        except EngineError as error:
            outcome.error = str(error)
        return outcome


def _read(path: Path) -> str:
    return path.read_text() if path.is_file() else ""
