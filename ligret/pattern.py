import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROWS = COLUMNS = 16
FULL = (1 << COLUMNS) - 1
PASSES = 2

# TIMING IN NS
# Each cycle has two event times, so the time points stay few. A write moves
# the drivers to the data as its word line rises. A read opens the drive as
# its word line rises and closes it, precharging, as the word line falls,
# which is the strobe.
EDGE = 0.1
START = 10.0
WRITE_PERIOD = 2.0
WRITE_PULSE = 1.5
READ_PERIOD = 2.0
READ_PULSE = 1.0
# The drivers return to the precharge level this long before the first read.
PRECHARGE_LEAD = 1.0
RAMP = 1000.0
STANDBY = 1_000_000.0
SETTLE = 1000.0
PASS_GAP = 10.0

SPLIT_MIN_V = 0.100
# A storage node of a DC point at Vret further than this outside 0 V to Vret
# shows an operating point that is not at Vret, such as ngspice's transient
# fallback from the sources' values at time 0 after a failed op.
DC_RANGE_V = 0.050


class PatternError(ValueError):
    pass


def word(index: int, complement: bool) -> int:
    """Word INDEX of the pattern: 0x0000 and 0xFFFF at the ends, 0xAAAA and 0x5555 alternating between."""
    if index == 0:
        value = 0
    elif index == ROWS - 1:
        value = FULL
    else:
        value = 0xAAAA if index % 2 else 0x5555
    return value ^ FULL if complement else value


def bit(value: int, column: int) -> int:
    return (value >> column) & 1


@dataclass(frozen=True)
class Read:
    """One word read: its strobe (the word line's fall) in ns, pass, word and phase."""

    strobe_ns: float
    passage: int
    row: int
    after_standby: bool

    @property
    def expected(self) -> int:
        return word(self.row, self.passage == 1)


@dataclass(frozen=True)
class Schedule:
    writes: tuple  # (start ns, pass, row)
    reads: tuple  # Read
    standbys: tuple  # (start of the ramp down ns, pass)
    stop_ns: float


def schedule() -> Schedule:
    writes, reads, standbys = [], [], []
    time = START
    for passage in range(PASSES):
        for row in range(ROWS):
            writes.append((time, passage, row))
            time += WRITE_PERIOD
        time += PRECHARGE_LEAD
        for after in (False, True):
            if after:
                standbys.append((time, passage))
                time += 2 * RAMP + STANDBY + SETTLE
            for row in range(ROWS):
                reads.append(Read(time + READ_PULSE, passage, row, after))
                time += READ_PERIOD
        time += PASS_GAP
    return Schedule(tuple(writes), tuple(reads), tuple(standbys), time)


# STIMULUS
def _seconds(ns: float) -> str:
    return f"{ns * 1e-9:.10g}"


def _pwl(points) -> str:
    """PWL text from (ns, level) points, where a level is a number or a parameter name."""
    words = []
    for ns, level in points:
        words.append(_seconds(ns))
        words.append(str(level) if isinstance(level, (int, float)) else f"{{{level}}}")
    return "pwl(" + " ".join(words) + ")"


class _Track:
    """A piecewise-linear level that moves in EDGE-long ramps only where it changes."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, ns: float, level, ramp: float = EDGE) -> None:
        if level == self.level:
            return
        if ns < self.points[-1][0]:
            raise PatternError(f"a level at {ns} ns comes before one at {self.points[-1][0]} ns")
        if ns > self.points[-1][0]:
            self.points.append((ns, self.level))
        self.points.append((ns + ramp, level))

    def pulse(self, ns: float, width: float, level, rest) -> None:
        self.move(ns, level)
        self.move(ns + width, rest)


def stimulus() -> dict[str, str]:
    """The PWL of each source of the pattern bench by source name."""
    plan = schedule()
    supply = _Track("vdd")
    drive = _Track(1)
    lines = {f"bl{column}": _Track("vdd") for column in range(COLUMNS)}
    lines.update({f"blb{column}": _Track("vdd") for column in range(COLUMNS)})
    word_lines = [_Track(0) for _ in range(ROWS)]
    events = ([(start, "write", (passage, row)) for start, passage, row in plan.writes]
              + [(read.strobe_ns - READ_PULSE, "read", read) for read in plan.reads]
              + [(start, "standby", passage) for start, passage in plan.standbys])
    events.sort(key=lambda event: event[0])
    previous = None
    for start, kind, what in events:
        if kind == "read" and previous == "write":
            for track in lines.values():
                track.move(start - PRECHARGE_LEAD, "vdd")
        if kind == "write":
            passage, row = what
            value = word(row, passage == 1)
            for column in range(COLUMNS):
                high = bit(value, column)
                lines[f"bl{column}"].move(start, "vdd" if high else 0)
                lines[f"blb{column}"].move(start, 0 if high else "vdd")
            word_lines[row].pulse(start, WRITE_PULSE, "vdd", 0)
        elif kind == "read":
            drive.move(start, 0)
            word_lines[what.row].pulse(start, READ_PULSE, "vdd", 0)
            drive.move(start + READ_PULSE, 1)
        else:
            # The bit lines follow the supply down and up, as the hold bench biases them.
            for track in [supply, *lines.values()]:
                track.move(start, "vstandby", RAMP)
                track.move(start + RAMP + STANDBY, "vdd", RAMP)
        previous = kind
    sources = {"vvdd": _pwl(supply.points), "vdrive": _pwl(drive.points)}
    sources.update({f"v{name}": _pwl(track.points) for name, track in lines.items()})
    sources.update({f"vwl{row}": _pwl(track.points) for row, track in enumerate(word_lines)})
    return sources


def stored_bit(row: int, column: int, passage: int) -> int:
    return bit(word(row, passage == 1), column)


# COUNT
def read_wave(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PatternError(f"{path}: not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise PatternError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise PatternError(f"{path}:{number}: {len(words)} values, {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PatternError(f"{path}:{number}: not a line of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise PatternError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise PatternError(f"{path}: no values")
    return [name.lower() for name in names], np.array(rows)


def _column(names: list[str], data: np.ndarray, name: str, path: Path) -> np.ndarray:
    for candidate in (name, f"v({name})"):
        if candidate in names:
            return data[:, names.index(candidate)]
    raise PatternError(f"{path}: no {name}")


@dataclass
class Count:
    """Wrong bits of one part of the bench, a line for each, the cells they lie
    in (row, column) and the least split in the stored sense in volts."""

    errors: int = 0
    checked: int = 0
    wrong: list = field(default_factory=list)
    cells: set = field(default_factory=set)
    least: float = math.inf

    def add(self, other: "Count") -> None:
        self.errors += other.errors
        self.checked += other.checked
        self.wrong += other.wrong
        self.cells |= other.cells
        self.least = min(self.least, other.least)


def read_errors(path: Path) -> Count:
    """The reads through the bit lines of the transient."""
    names, data = read_wave(path)
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise PatternError(f"{path}: time does not rise")
    plan = schedule()
    if time[0] > plan.reads[0].strobe_ns or time[-1] < plan.reads[-1].strobe_ns:
        raise PatternError(f"{path}: the transient spans {time[0]:g} to {time[-1]:g} ns, the reads "
                           f"{plan.reads[0].strobe_ns:g} to {plan.reads[-1].strobe_ns:g} ns")
    count = Count(checked=len(plan.reads) * COLUMNS)
    strobes = np.array([read.strobe_ns for read in plan.reads])
    for column in range(COLUMNS):
        split = (np.interp(strobes, time, _column(names, data, f"bl{column}", path))
                 - np.interp(strobes, time, _column(names, data, f"blb{column}", path)))
        for read, value in zip(plan.reads, split):
            sense = 1 if bit(read.expected, column) else -1
            count.least = min(count.least, float(sense * value))
            if sense * value < SPLIT_MIN_V:
                count.errors += 1
                count.cells.add((read.row, column))
                phase = "after standby" if read.after_standby else "before standby"
                count.wrong.append(f"pass {read.passage + 1} word {read.row} bit {column} {phase}: split {value:.3f} V")
    return count


def dc_errors(path: Path, passage: int) -> Count:
    """The cells whose nodes split by less than half of Vret in the stored sense
    at the DC point at Vret after PASSAGE's standby. It compares no bit of its
    own, so its count adds nothing to the bits checked."""
    names, data = read_wave(path)
    if len(data) != 1:
        raise PatternError(f"{path}: {len(data)} rows, one operating point expected")
    values = dict(zip(names, data[0]))
    if "vret_v" not in values or not 0 < values["vret_v"] < 1.8:
        raise PatternError(f"{path}: no Vret between 0 and 1.8 V")
    vret = values["vret_v"]
    nodes = [value for name, value in values.items() if name.startswith(("q_", "qb_"))]
    if nodes and not -DC_RANGE_V <= min(nodes) <= max(nodes) <= vret + DC_RANGE_V:
        raise PatternError(f"{path}: storage nodes from {min(nodes):.3f} to {max(nodes):.3f} V, outside 0 to "
                           f"Vret {vret:.3f} V by more than {DC_RANGE_V * 1000:.0f} mV: the DC point is not at Vret")
    count = Count()
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xr{row}c{column}"
            if f"q_{cell}" not in values or f"qb_{cell}" not in values:
                raise PatternError(f"{path}: no q_{cell} or qb_{cell}")
            split = values[f"q_{cell}"] - values[f"qb_{cell}"]
            sense = 1 if stored_bit(row, column, passage) else -1
            count.least = min(count.least, float(sense * split))
            if sense * split < vret / 2:
                count.errors += 1
                count.cells.add((row, column))
                count.wrong.append(f"pass {passage + 1} {cell} at Vret: split {split:.3f} V")
    return count


# TESTBENCH
TESTBENCH = Path("blocks/array16x16/cace/templates/tb_pattern.sch")
GENERATOR_NOTE = "generated by python -m ligret.pattern testbench; do not edit"
# Siemens of a bit line's drive when on.
DRIVE_SIEMENS = 1.0


def _escape(text: str) -> str:
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\\\"')


def _array_ports() -> list[str]:
    return ([f"WL{row}" for row in range(ROWS)] + [f"BL{column}" for column in range(COLUMNS)]
            + [f"BLB{column}" for column in range(COLUMNS)] + ["VDD", "VSS"])


def _cells():
    return [(row, column, f"xr{row}c{column}") for row in range(ROWS) for column in range(COLUMNS)]


def commands() -> str:
    """The code block: the nodesets of the data, the transient and the two DC points at Vret."""
    plan = schedule()
    lines = [
        "* KLU solves the 1,536 devices faster than the default solver.",
        ".option klu",
        "* A cell holds its state at Vret and -40 C on currents of a few fA, so the",
        "* default gmin of 1 pS at every junction would leak more than the cell",
        "* holds. The cell's benches set the same value.",
        ".option gmin=1e-15",
        "* Each DC point must start from the nodesets of the written data. gmin and",
        "* source stepping drop them and land a weak cell in either state, so both",
        "* are off, and a DC point that Newton alone does not solve in 1000",
        "* iterations fails the run.",
        ".option itl1=1000 gminsteps=0 srcsteps=0",
        "* PASS chooses the data of the nodesets: 1 starts the transient from the",
        "* second pass's data, so that the first pass's writes flip every cell.",
        ".param pass=1",
    ]
    for row, column, cell in _cells():
        stored = stored_bit(row, column, 0)
        lines.append(f".nodeset v(xdut.{cell}.q)={{vstandby*abs({stored}-pass)}} "
                     f"v(xdut.{cell}.qb)={{vstandby*abs({1 - stored}-pass)}}")
    lines += [
        ".csparam vstandby={vstandby}",
        "",
        ".control",
        "* PATTERN",
        "save " + " ".join(f"bl{column} blb{column}" for column in range(COLUMNS)),
        f"tran 0.1n {_seconds(plan.stop_ns)} 0 10u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pattern_tran.dat " + " ".join(f"v(bl{column}) v(blb{column})" for column in range(COLUMNS)),
        "destroy all",
        "* DC POINTS AT VRET",
        "* Every source's dc value is its standby level. The nodesets of each pass",
        "* choose the written data, and a reset applies them.",
        "foreach passage 0 1",
        "  alterparam pass = $passage",
        "  reset",
        "  save all",
        "  op",
        "  let vret_v = vstandby",
    ]
    for _, _, cell in _cells():
        lines.append(f"  let q_{cell} = v(xdut.{cell}.q)")
        lines.append(f"  let qb_{cell} = v(xdut.{cell}.qb)")
    lines.append("  wrdata pattern_dc{$passage}.dat vret_v "
                 + " ".join(f"q_{cell} qb_{cell}" for _, _, cell in _cells()))
    lines += ["  destroy all", "end", ".endc"]
    return "\n".join(lines)


def testbench() -> str:
    sources = stimulus()
    items = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{GENERATOR_NOTE}}} 0 -400 0 0 0.4 0.4 {{}}"]
    # The array and its nets.
    nets = {port: port.lower() for port in _array_ports()}
    nets["VSS"] = "0"
    items.append("C {array16x16.sym} 3000 0 0 0 {name=xdut}")
    for index, port in enumerate(_array_ports()):
        items.append(f"C {{lab_pin.sym}} 2880 {20 * index} 0 0 {{name=p_{port.lower()} sig_type=std_logic "
                     f"lab={nets[port]}}}")
    # Sources, a column each, with dc values at the standby levels of the DC points.
    standby = {"vvdd": "\\{vstandby\\}", "vdrive": "1"}
    for index, (name, pwl) in enumerate(sources.items()):
        x = 200 * (index % 10)
        y = 300 * (index // 10)
        node = name[1:]
        if name.startswith("vbl"):
            level, node = "\\{vstandby\\}", f"{node}_drive"
        else:
            level = standby.get(name, "0")
        items.append(f"C {{vsource.sym}} {x} {y} 0 0 {{name={name} value=\"dc {level} {_escape(pwl)}\" "
                     f"savecurrent=false}}")
        items.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=p_{name} sig_type=std_logic lab={node}}}")
        items.append(f"C {{gnd.sym}} {x} {y + 30} 0 0 {{name=g_{name} lab=0}}")
    # The drive: a conductance a bit line from its driver, DRIVE_SIEMENS times
    # v(drive), on to write and precharge, off to read. A switch would cut the
    # time step at each change of state; this current moves with the drive's
    # ramp and costs the transient about a tenth of its time points.
    for index, line in enumerate([f"bl{column}" for column in range(COLUMNS)]
                                 + [f"blb{column}" for column in range(COLUMNS)]):
        x = 200 * (index % 16)
        y = 3000 + 300 * (index // 16)
        items.append(f"C {{bsource.sym}} {x} {y} 0 0 {{name=b{line} VAR=I "
                     f"FUNC=\"{DRIVE_SIEMENS:g}*v(drive)*(v({line})-v({line}_drive))\" m=1}}")
        items.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=p_b{line}_p sig_type=std_logic lab={line}}}")
        items.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=p_b{line}_m sig_type=std_logic "
                     f"lab={line}_drive}}")
    items.append(f"C {{code_shown.sym}} 0 4000 0 0 {{name=commands only_toplevel=false "
                 f"value=\"{_escape(commands())}\"}}")
    items.append('C {code_shown.sym} 3000 -800 0 0 {name=vret only_toplevel=false '
                 'spice_ignore="tcleval([expr ![info exists ::signoff_deck]])" value="* VRET UNDER SIGNOFF\n'
                 '* Only the decks of make decks hold this block. signoff runs each deck in a\n'
                 '* folder of its own and gives the project\'s root as $ROOT.\n'
                 '.include $ROOT/blocks/stbyrail/vret.spice\n'
                 '.param vstandby=\\{vret\\}"}')
    items.append('C {code_shown.sym} 4000 -800 0 0 {name=cace only_toplevel=false '
                 'spice_ignore="tcleval([info exists ::signoff_deck])" value="* CACE AND OWN RUNNER\n'
                 '* signoff supplies the models, seed, temperature, supply and array itself,\n'
                 '* so make decks leaves this block out of its decks.\n'
                 '.lib CACE\\{PDK_ROOT\\}/CACE\\{PDK\\}/libs.tech/combined/sky130.lib.spice CACE\\{corner\\}\n'
                 '.option seed=CACE\\{seed\\}\n'
                 '.temp CACE\\{temperature\\}\n'
                 '.param vdd=CACE\\{vdd\\}\n'
                 '.include CACE\\{DUT_path\\}\n'
                 '* The datasheet\'s root is blocks/array16x16, and Vret\'s file is in the folder beside it.\n'
                 '.include CACE\\{root\\}/../stbyrail/vret.spice\n'
                 '* The standby supply is Vret, or the condition standby_supply where it is above 0.\n'
                 '.param vstandby=\\{CACE\\{standby_supply\\} > 0 ? CACE\\{standby_supply\\} : vret\\}\n'
                 '* The waves go to the run folder, CACE\\{simpath\\}, where the pattern script reads them.\n'
                 '.control\n'
                 'echo > CACE\\{filename\\}_CACE\\{N\\}.data\n'
                 '.endc"}')
    return "\n".join(items) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m ligret.pattern",
                                     description=f"Write {TESTBENCH} from the pattern and timing of ligret.pattern.")
    parser.add_argument("command", choices=["testbench"])
    parser.add_argument("--project", type=Path, default=Path("."), help="the project's root (default: .)")
    arguments = parser.parse_args(argv)
    target = arguments.project / TESTBENCH
    if not target.parent.is_dir():
        print(f"python -m ligret.pattern: no folder {target.parent}", file=sys.stderr)
        return 2
    target.write_text(testbench())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
