import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

CONFIDENCE = 0.95
CELLS = 65536
BANK_LOSS = 1e-3
# Nodes of the chi-square integral in the noncentral t. At 3 and 39 degrees
# of freedom the bound lies within 1e-12 of itself of a 30-digit quadrature;
# with one degree and a large t it does not (ligret:stats-one-degree).
CHI_NODES = 801


class StatsError(ValueError):
    pass


def target_probability(cells: int = CELLS, bank_loss: float = BANK_LOSS) -> float:
    """Largest failure probability per cell at which a bank of CELLS loses data with probability BANK_LOSS."""
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise StatsError(f"cells {cells!r}: a count of at least 1")
    if not 0 < bank_loss < 1:
        raise StatsError(f"bank loss {bank_loss!r}: a probability between 0 and 1")
    return -math.expm1(math.log1p(-bank_loss) / cells)


def _samples(values, what: str, fewest: int) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StatsError(f"{what}: not a list of numbers") from None
    if array.ndim != 1:
        raise StatsError(f"{what}: not a flat list of numbers")
    if len(array) < fewest:
        raise StatsError(f"{what}: {len(array)} sample{'' if len(array) == 1 else 's'}, at least {fewest} needed")
    if not np.isfinite(array).all():
        raise StatsError(f"{what}: sample {int(np.nonzero(~np.isfinite(array))[0][0]) + 1} is not finite")
    return array


# GAUSSIAN TAIL BOUND
_erfc = np.frompyfunc(math.erfc, 1, 1)


def _normal_cdf(x) -> np.ndarray:
    return 0.5 * np.asarray(_erfc(-np.asarray(x, dtype=float) / math.sqrt(2)), dtype=float)


@lru_cache(maxsize=None)
def _chi_nodes(degrees: int) -> tuple[np.ndarray, np.ndarray]:
    # sqrt(V / degrees) for V chi-square with DEGREES, and the weight of each
    # node. The integral runs over ln V, where the density is smooth at any
    # degrees, so the trapezoid rule converges fast.
    half = degrees / 2
    log_v = np.linspace(math.log(degrees) - 80 / degrees - 10, math.log(degrees + 40 * math.sqrt(degrees) + 100),
                        CHI_NODES)
    density = np.exp(half * log_v - np.exp(log_v) / 2 - half * math.log(2) - math.lgamma(half))
    weight = density / density.sum()
    return np.sqrt(np.exp(log_v) / degrees), weight


def noncentral_t_cdf(t: float, degrees: int, noncentrality: float) -> float:
    scale, weight = _chi_nodes(degrees)
    return float(weight @ _normal_cdf(t * scale - noncentrality))


def _lower_noncentrality(t: float, degrees: int, confidence: float) -> float:
    # The noncentrality at which T = t is the CONFIDENCE quantile. The CDF falls
    # as the noncentrality rises, so bracket it from the normal approximation
    # and close in by regula falsi (Illinois).
    def excess(delta):
        return noncentral_t_cdf(t, degrees, delta) - confidence

    guess = t - 1.645 * math.sqrt(1 + t * t / (2 * degrees))
    width = 1.0 + abs(t) / 4
    low, high = guess - width, guess + width
    f_low, f_high = excess(low), excess(high)
    while f_low < 0:
        low -= width
        width *= 2
        f_low = excess(low)
    while f_high > 0:
        high += width
        width *= 2
        f_high = excess(high)
    side = 0
    for _ in range(200):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = excess(middle)
        if f_middle == 0 or high - low < 1e-12 * (1 + abs(middle)):
            return middle
        if f_middle > 0:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
        else:
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
    raise StatsError(f"the noncentral t bound did not converge for t = {t:g} with {degrees} degrees of freedom")


def tail_bound(values, confidence: float = CONFIDENCE) -> float:
    """One-sided upper confidence bound on P(X < 0) for a Gaussian X of which VALUES are samples.

    With mean m, sample sigma s (divisor n - 1) and t = sqrt(n) m / s, T is a
    noncentral t with n - 1 degrees of freedom and noncentrality sqrt(n) mu / sigma.
    The bound is Phi(-d / sqrt(n)) for the d at which t is T's CONFIDENCE quantile.
    This is the exact one-sided normal tolerance bound of the NIST/SEMATECH
    e-Handbook of Statistical Methods, section 7.2.6.3, solved for the
    proportion, and of Owen's "A survey of properties and applications of the
    noncentral t-distribution" (Technometrics, 1968).
    """
    array = _samples(values, "tail bound", 2)
    if not 0 < confidence < 1:
        raise StatsError(f"confidence {confidence!r}: a probability between 0 and 1")
    count = len(array)
    if array.max() == array.min():
        raise StatsError(f"tail bound: all {count} samples equal {array[0]:g}, so no Gaussian fits them")
    t = math.sqrt(count) * float(array.mean()) / float(array.std(ddof=1))
    delta = _lower_noncentrality(t, count - 1, confidence)
    return float(_normal_cdf(-delta / math.sqrt(count)))


def state_probability(values, confidence: float = CONFIDENCE) -> float:
    """P(hold SNM below zero) of one state, the larger of the Gaussian bound and the counted fraction at 0 V or below.

    A lost state has a hold SNM of 0 V, which the Gaussian does not describe, so
    the count keeps it a failure whatever the fit does.
    """
    array = _samples(values, "hold SNM", 2)
    lost = float(np.mean(array <= 0))
    if lost == 1:
        return 1.0
    return max(tail_bound(array, confidence), lost)


# P(V) AND THE FLOOR
@dataclass(frozen=True)
class Point:
    """p(v) at one supply, the sum of the two states' probabilities."""

    supply_mv: int
    p_q0: float
    p_q1: float

    @property
    def p(self) -> float:
        return self.p_q0 + self.p_q1


def failure_probability(samples, confidence: float = CONFIDENCE) -> dict[int, Point]:
    """p(v) of one corner by supply in mV, from each sample's hold lobes by supply in mV.

    SAMPLES is a list of what ligret.curves.read_hold returns, one a sample.
    Lobe a is the hold SNM of state q0 and lobe b that of state q1.
    """
    samples = list(samples)
    if len(samples) < 2:
        raise StatsError(f"{len(samples)} sample{'' if len(samples) == 1 else 's'} of hold lobes, at least 2 needed")
    grid = sorted(samples[0]) if isinstance(samples[0], dict) else None
    for number, sample in enumerate(samples, start=1):
        if not isinstance(sample, dict) or not sample:
            raise StatsError(f"sample {number}: no hold lobes by supply")
        if sorted(sample) != grid:
            raise StatsError(f"sample {number}: its supplies differ from sample 1's")
    points = {}
    for millivolts in grid:
        lobes = [sample[millivolts] for sample in samples]
        try:
            q0 = state_probability([lobe.a for lobe in lobes], confidence)
            q1 = state_probability([lobe.b for lobe in lobes], confidence)
        except AttributeError:
            raise StatsError(f"{millivolts} mV: a sample's entry is not a pair of lobes") from None
        except StatsError as error:
            raise StatsError(f"{millivolts} mV: {error}") from None
        points[millivolts] = Point(millivolts, q0, q1)
    return points


def corner_floor(p_by_supply: dict, target: float) -> int | None:
    """Lowest supply in mV from which p(v) stays at or below TARGET at every higher supply, or None."""
    if not p_by_supply:
        raise StatsError("no supplies")
    floor = None
    for millivolts in sorted(p_by_supply, reverse=True):
        p = p_by_supply[millivolts]
        p = p.p if isinstance(p, Point) else float(p)
        if not math.isfinite(p) or not 0 <= p:
            raise StatsError(f"{millivolts} mV: p(v) {p!r} is not a probability")
        if p > target:
            break
        floor = millivolts
    return floor


@dataclass(frozen=True)
class Floor:
    supply_mv: int
    corner: object
    p: float
    floors: dict

    @property
    def volts(self) -> float:
        return self.supply_mv / 1000


def worst_floor(p_by_corner: dict, target: float) -> Floor:
    """The floor over corners, the highest corner's, and the corner (with its temperature) that sets it.

    P_BY_CORNER maps each corner, such as ("sf", -40), to its p(v) by supply in mV.
    A tie goes to the corner with the larger p(v) at the floor.
    """
    if not p_by_corner:
        raise StatsError("no corners")
    if not 0 < target < 1:
        raise StatsError(f"target {target!r}: a probability between 0 and 1")
    grids = {corner: sorted(points) for corner, points in p_by_corner.items()}
    first = next(iter(p_by_corner))
    for corner, grid in grids.items():
        if grid != grids[first]:
            raise StatsError(f"corner {corner}: its supplies differ from corner {first}'s")
    floors = {}
    for corner, points in p_by_corner.items():
        floor = corner_floor(points, target)
        if floor is None:
            top = grids[corner][-1]
            raise StatsError(f"corner {corner}: p(v) exceeds the target {target:.3g} at {top} mV, "
                             "the highest supply, so it has no floor")
        floors[corner] = floor

    def p_at(corner, millivolts):
        p = p_by_corner[corner][millivolts]
        return p.p if isinstance(p, Point) else float(p)

    worst = max(floors, key=lambda corner: (floors[corner], p_at(corner, floors[corner])))
    return Floor(floors[worst], worst, p_at(worst, floors[worst]), floors)


def counted_fraction(drvs, supplies_mv) -> dict[int, float]:
    """Fraction of samples whose DRV in volts exceeds each supply in mV."""
    array = _samples(drvs, "DRVs", 1)
    return {millivolts: float(np.mean(array > millivolts / 1000)) for millivolts in supplies_mv}


# WORST DRV
@dataclass(frozen=True)
class WorstDrv:
    corner: object
    mean_plus_3sigma: float
    largest: float
    largest_corner: object


def worst_drv(drvs_by_corner: dict, corners=None) -> WorstDrv:
    """The corner with the highest DRV mean + 3 sigma (sample sigma), and the largest sample DRV and its corner.

    CORNERS, when given, lists the corners that must be there.
    """
    if not drvs_by_corner:
        raise StatsError("no corners of DRVs")
    missing = [corner for corner in (corners or ()) if corner not in drvs_by_corner]
    if missing:
        raise StatsError(f"no DRVs for corner {', '.join(map(str, missing))}")
    statistics = {}
    for corner, drvs in drvs_by_corner.items():
        if drvs is None:
            raise StatsError(f"corner {corner}: no DRVs")
        array = _samples(drvs, f"corner {corner}", 2)
        statistics[corner] = (float(array.mean() + 3 * array.std(ddof=1)), float(array.max()))
    worst = max(statistics, key=lambda corner: statistics[corner][0])
    largest = max(statistics, key=lambda corner: statistics[corner][1])
    return WorstDrv(worst, statistics[worst][0], statistics[largest][1], largest)
