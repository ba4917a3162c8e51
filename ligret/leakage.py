import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATES = (0, 1)
# The leaksweep bench sweeps the supply over this range in 1 mV steps.
FIRST_MV = 50
LAST_MV = 1800
GRID_TOLERANCE_MV = 0.1
COLUMNS = ("v-sweep", "current", "v(xdut.q)", "v(xdut.qb)")


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class LeakSweep:
    """Standby current of one cell against supply, per stored state."""

    supplies_mv: np.ndarray
    current_a: dict
    held: dict

    def mean_current_a(self) -> np.ndarray:
        return (self.current_a[0] + self.current_a[1]) / 2

    def held_from_mv(self) -> int:
        """Lowest supply from which both states are held at every higher supply."""
        both = self.held[0] & self.held[1]
        if not both[-1]:
            raise LeakageError(f"the cell does not hold both states at {self.supplies_mv[-1]} mV, the highest supply")
        lost = np.nonzero(~both)[0]
        return int(self.supplies_mv[lost[-1] + 1 if lost.size else 0])

    def index_of(self, millivolts: int) -> int:
        index = int(np.searchsorted(self.supplies_mv, millivolts))
        if index == len(self.supplies_mv) or self.supplies_mv[index] != millivolts:
            raise LeakageError(f"the sweep has no point at {millivolts} mV")
        return index


def sweep_file(folder: Path | str, state: int) -> Path:
    return Path(folder) / f"leaksweep_q{state}.dat"


def read_sweep(folder: Path | str) -> LeakSweep:
    """The sweeps that the leaksweep bench writes in FOLDER, one file a stored state."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LeakageError(f"{folder}: run folder not found")
    supplies, current, held = None, {}, {}
    for state in STATES:
        path = sweep_file(folder, state)
        volts, amperes, q, qb = _read_state(path)
        millivolts = _grid(path, volts)
        if supplies is not None and not np.array_equal(millivolts, supplies):
            raise LeakageError(f"{path}: the supplies differ from those of {sweep_file(folder, 0).name}")
        supplies = millivolts
        current[state] = amperes
        held[state] = (q - qb) * (2 * state - 1) > volts / 2
    return LeakSweep(supplies, current, held)


def _read_state(path: Path) -> tuple[np.ndarray, ...]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LeakageError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LeakageError(f"{path}: cannot read ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines or tuple(lines[0][1]) != COLUMNS:
        raise LeakageError(f"{path}: the first line is not the header {' '.join(COLUMNS)}")
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(COLUMNS):
            raise LeakageError(f"{path}: line {number} has {len(tokens)} columns, not {len(COLUMNS)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise LeakageError(f"{path}: line {number} is not numeric: {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LeakageError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise LeakageError(f"{path}: no data rows")
    data = np.array(rows)
    order = np.argsort(data[:, 0], kind="stable")
    return tuple(data[order, column] for column in range(len(COLUMNS)))


def _grid(path: Path, volts: np.ndarray) -> np.ndarray:
    exact = volts * 1000
    millivolts = np.rint(exact).astype(int)
    off = np.abs(exact - millivolts)
    if off.max() > GRID_TOLERANCE_MV:
        worst = int(np.argmax(off))
        raise LeakageError(f"{path}: supply {volts[worst]:.6g} V is {off[worst]:.3g} mV off the 1 mV grid")
    step = np.diff(millivolts)
    if (step == 0).any():
        raise LeakageError(f"{path}: supply {millivolts[np.argmax(step == 0)]} mV appears twice")
    if (step > 1).any():
        gap = int(np.argmax(step > 1))
        raise LeakageError(f"{path}: the sweep skips from {millivolts[gap]} mV to {millivolts[gap + 1]} mV")
    if millivolts[0] > FIRST_MV or millivolts[-1] < LAST_MV:
        raise LeakageError(f"{path}: the sweep runs from {millivolts[0]} mV to {millivolts[-1]} mV, "
                           f"not over {FIRST_MV} mV to {LAST_MV} mV")
    return millivolts


def sweep_figures(folder: Path | str) -> list[tuple[str, float]]:
    """The leaksweep bench's summary figures, from the sweeps in FOLDER."""
    sweep = read_sweep(folder)
    top = sweep.index_of(LAST_MV)
    return [("leaksweep_points", len(sweep.supplies_mv)),
            ("leaksweep_top_pa", sweep.mean_current_a()[top] * 1e12),
            ("leaksweep_held_v", sweep.held_from_mv() / 1000)]
