import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 10
SCALE_TOLERANCE_V = 1e-9
# Distances below this count as the curves touching, so that solver noise at a
# stable point does not split a lobe.
ZERO_V = 1e-9
# A run between crossings whose square stays under this is solver noise where
# the flat tail of one curve meets the steep end of the other (seen at sf on a
# cell of ratio 1), not a lobe.
NOISE_LOBE_V = 1e-3
GRID_POINTS = 4001
BRUTE_PITCH_V = 1e-3
# The hold bench's sweeps end within this of 0 V and of the supply in their names.
SWEEP_END_V = 1e-6


class CurveError(ValueError):
    pass


@dataclass(frozen=True)
class Lobes:
    """Largest square sides in volts. Lobe a is upper left (Q low), lobe b lower right (Q high)."""

    a: float
    b: float

    @property
    def snm(self) -> float:
        return min(self.a, self.b)


def _numbers(tokens: list[str]) -> list[float | None]:
    values = []
    for token in tokens:
        try:
            values.append(float(token))
        except ValueError:
            values.append(None)
    return values


def read_sweep(path: Path | str) -> tuple[np.ndarray, np.ndarray]:
    """Return (forced, response) from a wrdata file, forced voltage ascending."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CurveError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: cannot read ({error})") from None

    rows = []
    width = None
    seen_line = False
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = _numbers(tokens)
        if all(value is None for value in values) and not seen_line:
            seen_line = True
            continue
        seen_line = True
        if any(value is None for value in values):
            raise CurveError(f"{path}: line {number} is not numeric: {line.strip()!r}")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise CurveError(f"{path}: line {number} has {len(values)} columns where earlier rows have {width}")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} data rows, at least {MIN_POINTS} needed")
    if width < 2 or width % 2:
        raise CurveError(f"{path}: {width} columns, expected pairs of scale and value")
    data = np.array(rows, dtype=float)
    if not np.isfinite(data).all():
        row = int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])
        raise CurveError(f"{path}: data row {row + 1} holds NaN or infinity")

    scales = data[:, 0::2]
    if np.abs(scales - scales[:, :1]).max() > SCALE_TOLERANCE_V:
        raise CurveError(f"{path}: the scale columns disagree")

    forced = data[:, 0]
    response = data[:, -1]
    step = np.diff(forced)
    if (step < 0).all():
        forced, response = forced[::-1], response[::-1]
        step = -step[::-1]
    if not (step > 0).all():
        row = int(np.nonzero(step <= 0)[0][0])
        kind = "repeats" if step[row] == 0 else "turns back at"
        raise CurveError(f"{path}: the forced voltage {kind} {forced[row + 1]:g} V")
    return forced, response


def _strictly_monotonic(values: np.ndarray, name: str, direction: int) -> None:
    step = np.diff(values) * direction
    if not (step > 0).all():
        raise CurveError(f"{name} rises with a slope of 1 or more, so it is not an inverter transfer curve")


def _runs(sign: np.ndarray) -> list[tuple[int, int, int]]:
    # Zero points separate nothing: a lobe ends only where the sign changes.
    runs = []
    for index in np.nonzero(sign)[0]:
        if runs and runs[-1][0] == sign[index]:
            runs[-1] = (runs[-1][0], runs[-1][1], index + 1)
        else:
            runs.append((int(sign[index]), int(index), int(index) + 1))
    return runs


def _significant_runs(side: np.ndarray, sign: np.ndarray) -> list[tuple[int, int, int]]:
    kept = []
    for polarity, start, stop in _runs(sign):
        if np.abs(side[start:stop]).max() < NOISE_LOBE_V:
            continue
        if kept and kept[-1][0] == polarity:
            kept[-1] = (polarity, kept[-1][1], stop)
        else:
            kept.append((polarity, start, stop))
    return kept


def _rotated_gap(
    forward: tuple[np.ndarray, np.ndarray], reverse: tuple[np.ndarray, np.ndarray]
) -> tuple[np.ndarray, np.ndarray]:
    """Offsets QB - Q of a common grid and the side of the square on each, signed."""
    q_forward, qb_forward = (np.asarray(column, dtype=float) for column in forward)
    qb_reverse, q_reverse = (np.asarray(column, dtype=float) for column in reverse)

    # ROTATED AXES
    # Along a line QB - Q = offset, the gap in Q + QB between the curves is twice
    # the side of the square whose diagonal lies on that line.
    offset_forward = qb_forward - q_forward
    offset_reverse = qb_reverse - q_reverse
    _strictly_monotonic(offset_forward, "the forward curve", -1)
    _strictly_monotonic(offset_reverse, "the reverse curve", 1)
    sum_forward = (q_forward + qb_forward)[::-1]
    sum_reverse = q_reverse + qb_reverse
    offset_forward = offset_forward[::-1]

    low = max(offset_forward[0], offset_reverse[0])
    high = min(offset_forward[-1], offset_reverse[-1])
    if not low < high:
        raise CurveError("the curves do not overlap along the diagonal")

    # COMMON GRID
    # The breakpoints of both curves are on the grid, so the largest gap of the
    # piecewise-linear curves is found exactly.
    grid = np.union1d(np.concatenate([offset_forward, offset_reverse]), np.linspace(low, high, GRID_POINTS))
    grid = grid[(grid >= low) & (grid <= high)]
    side = (np.interp(grid, offset_forward, sum_forward) - np.interp(grid, offset_reverse, sum_reverse)) / 2
    return grid, side


def _lobe_side(side: np.ndarray, run: tuple[int, int, int], name: str) -> float:
    polarity, start, stop = run
    gap = side[start:stop] * polarity
    peak = start + int(np.argmax(gap))
    if peak in (0, len(side) - 1):
        raise CurveError(f"lobe {name} is open at the end of the sweep, so its square is cut off")
    return float(gap.max())


def butterfly_lobes(forward: tuple[np.ndarray, np.ndarray], reverse: tuple[np.ndarray, np.ndarray]) -> Lobes:
    """Largest square in each lobe by the rotated-axes method.

    forward is (forced Q, QB response), reverse is (forced QB, Q response).
    """
    grid, side = _rotated_gap(forward, reverse)

    # LOBES
    sign = np.where(side > ZERO_V, 1, np.where(side < -ZERO_V, -1, 0))
    runs = _significant_runs(side, sign)
    crossings = len(runs) - 1
    if not runs:
        raise CurveError("the curves coincide and enclose no lobe")
    if len(runs) < 2 or runs[0][0] > 0 or runs[-1][0] < 0:
        raise CurveError(
            f"the curves have one lobe ({crossings} crossing, no metastable point), "
            "so the cell is not bistable and has no SNM to measure"
        )

    # OUTER LOBES
    # A weak cell at read bias can hold a third stable point between the two
    # states, which adds two small inner lobes. The states' lobes are the outer ones.
    return Lobes(_lobe_side(side, runs[-1], "a"), _lobe_side(side, runs[0], "b"))


def hold_lobes(
    forward: tuple[np.ndarray, np.ndarray], reverse: tuple[np.ndarray, np.ndarray], supply: float
) -> Lobes:
    """Largest square in each lobe of a hold butterfly at SUPPLY volts, or both 0 V where a state is lost.

    A state is lost where its stable point is missing or splits the storage
    nodes by no more than half the supply, as in the DRV's definition.
    """
    grid, side = _rotated_gap(forward, reverse)
    sign = np.where(side > ZERO_V, 1, np.where(side < -ZERO_V, -1, 0))
    runs = _significant_runs(side, sign)

    # STATES
    # Near the DRV the curves also part beyond each stable point, towards the
    # corners of the sweep, by more than NOISE_LOBE_V. So lobe b is the first
    # run below zero and lobe a the last run above it. Their outer ends are the
    # stable points, at QB - Q of the offset there.
    below = [index for index, run in enumerate(runs) if run[0] < 0]
    above = [index for index, run in enumerate(runs) if run[0] > 0]
    if not below or not above or below[0] > above[-1]:
        return Lobes(0.0, 0.0)
    lobe_a, lobe_b = runs[above[-1]], runs[below[0]]
    split_q0, split_q1 = grid[lobe_a[2] - 1], -grid[lobe_b[1]]
    if min(split_q0, split_q1) <= supply / 2:
        return Lobes(0.0, 0.0)
    return Lobes(_lobe_side(side, lobe_a, "a"), _lobe_side(side, lobe_b, "b"))


HOLD_FILE = re.compile(r"hold_(\d+)mv_(fwd|rev)\.dat")


def read_hold(rundir: Path | str) -> dict[int, Lobes]:
    """Hold lobes of one sample by supply in mV, from the curves the hold bench writes in RUNDIR."""
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise CurveError(f"{rundir}: run folder not found")
    files = {}
    for path in sorted(rundir.glob("hold_*")):
        match = HOLD_FILE.fullmatch(path.name)
        if match is None:
            raise CurveError(f"{path}: not a hold curve name (hold_MILLIVOLTSmv_fwd.dat or _rev.dat)")
        files.setdefault(int(match.group(1)), {})[match.group(2)] = path
    if not files:
        raise CurveError(f"{rundir}: no hold curves (hold_*mv_fwd.dat)")
    lobes = {}
    for millivolts, pair in sorted(files.items()):
        for direction in ("fwd", "rev"):
            if direction not in pair:
                raise CurveError(f"{rundir / f'hold_{millivolts}mv_{direction}.dat'}: file not found")
        forward, reverse = read_sweep(pair["fwd"]), read_sweep(pair["rev"])
        # A file of another supply would pass every other check.
        for direction, (forced, _) in (("fwd", forward), ("rev", reverse)):
            if abs(forced[0]) > SWEEP_END_V or abs(forced[-1] - millivolts / 1000) > SWEEP_END_V:
                raise CurveError(f"{pair[direction]}: the sweep runs from {forced[0]:g} V to {forced[-1]:g} V, "
                                 f"not from 0 V to the {millivolts} mV of its name")
        try:
            lobes[millivolts] = hold_lobes(forward, reverse, millivolts / 1000)
        except CurveError as error:
            raise CurveError(f"{rundir / f'hold_{millivolts}mv_*.dat'}: {error}") from None
    return lobes


def _largest_square(mask: np.ndarray) -> int:
    total = np.zeros((mask.shape[0] + 1, mask.shape[1] + 1), dtype=np.int32)
    total[1:, 1:] = mask.cumsum(axis=0).cumsum(axis=1)

    def fits(size: int) -> bool:
        window = total[size:, size:] - total[:-size, size:] - total[size:, :-size] + total[:-size, :-size]
        return bool((window == size * size).any())

    low, high = 0, min(mask.shape)
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return low


def brute_lobes(
    forward: tuple[np.ndarray, np.ndarray],
    reverse: tuple[np.ndarray, np.ndarray],
    pitch: float = BRUTE_PITCH_V,
) -> Lobes:
    """Largest square in each lobe by search over a raster of the (Q, QB) plane.

    Slow and good to about one pitch. Kept as a check on butterfly_lobes.
    """
    q_forward, qb_forward = (np.asarray(column, dtype=float) for column in forward)
    qb_reverse, q_reverse = (np.asarray(column, dtype=float) for column in reverse)

    q = np.arange(min(q_forward[0], q_reverse.min()), max(q_forward[-1], q_reverse.max()) + pitch / 2, pitch)
    qb = np.arange(min(qb_reverse[0], qb_forward.min()), max(qb_reverse[-1], qb_forward.max()) + pitch / 2, pitch)
    qb_of_q = np.interp(q, q_forward, qb_forward)
    q_of_qb = np.interp(qb, qb_reverse, q_reverse)

    # METASTABLE POINT
    # It is where Q taken through both inverters crosses Q going upward.
    loop = np.interp(qb_of_q, qb_reverse, q_reverse) - q
    sign = np.where(loop > ZERO_V, 1, np.where(loop < -ZERO_V, -1, 0))
    nonzero = np.nonzero(sign)[0]
    upward = [
        (below, above) for below, above in zip(nonzero[:-1], nonzero[1:]) if sign[below] < 0 < sign[above]
    ]
    if len(upward) != 1:
        raise CurveError(f"the curves have {len(upward)} metastable points, expected one")
    below, above = upward[0]
    q_meta = np.interp(0.0, [loop[below], loop[above]], [q[below], q[above]])
    qb_meta = np.interp(q_meta, q_forward, qb_forward)

    # RASTER
    # Rows are QB and columns Q. Points outside either sweep belong to no lobe.
    swept_q = (q >= q_forward[0]) & (q <= q_forward[-1])
    swept_qb = (qb >= qb_reverse[0]) & (qb <= qb_reverse[-1])
    swept = swept_q[None, :] & swept_qb[:, None]
    under_forward = qb[:, None] <= qb_of_q[None, :]
    right_of_reverse = q[None, :] >= q_of_qb[:, None]
    upper_left = (q[None, :] <= q_meta) & (qb[:, None] >= qb_meta)
    lower_right = (q[None, :] >= q_meta) & (qb[:, None] <= qb_meta)
    lobe_a = swept & under_forward & right_of_reverse & upper_left
    lobe_b = swept & ~under_forward & ~right_of_reverse & lower_right
    return Lobes(_largest_square(lobe_a) * pitch, _largest_square(lobe_b) * pitch)


# N-CURVE
# Currents within this of zero count as zero, so that solver noise at a stable
# point adds no crossing. The cell's peaks are above 10 uA.
NCURVE_ZERO_A = 1e-9


@dataclass(frozen=True)
class NCurve:
    """Figures of the current injected into Q against Q, volts and amperes.

    a, b and c are the zero crossings at the stable point with Q low, the
    metastable point and the stable point with Q high. SINM is the largest
    current injected into Q between a and b, and WTI the largest current drawn
    from Q between b and c, both given as positive magnitudes.
    """

    a: float
    b: float
    c: float
    sinm: float
    wti: float

    @property
    def svnm(self) -> float:
        return self.b - self.a

    @property
    def wtv(self) -> float:
        return self.c - self.b


def _zero_between(voltage: np.ndarray, current: np.ndarray, first: int, last: int) -> float | None:
    # The first place from index first to index last where the sampled current reaches or changes sign.
    for index in range(first, last):
        low, high = current[index], current[index + 1]
        if low == 0:
            return float(voltage[index])
        if low * high < 0:
            return float(voltage[index] + (voltage[index + 1] - voltage[index]) * low / (low - high))
    if current[last] == 0:
        return float(voltage[last])
    return None


def ncurve_figures(curve: tuple[np.ndarray, np.ndarray]) -> NCurve:
    """SVNM, SINM, WTV and WTI of an N-curve, forced Q ascending against the current injected into Q."""
    voltage, current = (np.asarray(column, dtype=float) for column in curve)
    if len(voltage) < MIN_POINTS:
        raise CurveError(f"{len(voltage)} points, at least {MIN_POINTS} needed")
    if not (np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise CurveError("the curve holds NaN or infinity")
    if not (np.diff(voltage) > 0).all():
        raise CurveError("the forced voltage does not ascend")

    # CROSSINGS
    # Each is (voltage, rising) between runs of opposite sign. A sweep that
    # starts or ends within the tolerance of zero counts as a crossing there
    # where the curve leaves zero the way an N-curve does.
    sign = np.where(current > NCURVE_ZERO_A, 1, np.where(current < -NCURVE_ZERO_A, -1, 0))
    runs = _runs(sign)
    if not runs:
        raise CurveError(f"the current stays within {NCURVE_ZERO_A:g} A of zero, so the curve has no crossing")
    last = len(voltage) - 1
    crossings = []
    if runs[0][1] > 0 and runs[0][0] > 0:
        start = _zero_between(voltage, current, 0, runs[0][1])
        crossings.append((voltage[0] if start is None else start, True))
    for before, after in zip(runs[:-1], runs[1:]):
        crossings.append((_zero_between(voltage, current, before[2] - 1, after[1]), before[0] < 0))
    if runs[-1][2] - 1 < last and runs[-1][0] < 0:
        end = _zero_between(voltage, current, runs[-1][2] - 1, last)
        crossings.append((voltage[last] if end is None else end, True))

    if len(crossings) != 3:
        count = f"{len(crossings)} time{'' if len(crossings) == 1 else 's'}"
        raise CurveError(
            f"the curve crosses zero {count}, where an N-curve crosses three times "
            "(stable with Q low, metastable, stable with Q high)"
        )
    if [rising for _, rising in crossings] != [True, False, True]:
        raise CurveError(
            "the curve falls through zero first, so it is not the current injected into Q "
            "(a reversed sign or a sweep of the other node)"
        )

    # PEAKS
    # The runs between the crossings are the hump, a to b, and the trough, b to c.
    hump = next(run for run in runs if run[0] > 0)
    trough = next(run for run in runs if run[0] < 0 and run[1] > hump[1])
    (a, _), (b, _), (c, _) = crossings
    return NCurve(
        float(a), float(b), float(c),
        float(current[hump[1]:hump[2]].max()), float(-current[trough[1]:trough[2]].min()),
    )
