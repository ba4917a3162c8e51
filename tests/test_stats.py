import math

import mpmath as mp
import numpy as np
import pytest

from ligret import stats
from ligret.curves import Lobes

TARGET = stats.target_probability()
SAMPLES = 40
GRID = list(range(50, 810, 10))


# CLOSED FORM
# The bound evaluated apart from ligret.stats: T = sqrt(n) mean / sigma is a
# noncentral t, here integrated over the normal part with the chi-square
# survival function as a finite series (Abramowitz and Stegun, Handbook of
# Mathematical Functions, 26.4.4 and 26.4.5), and solved by bisection.
_erfc = np.frompyfunc(math.erfc, 1, 1)


def chi_square_survival(x, degrees):
    half = np.asarray(x, dtype=float) / 2
    log_half = np.log(np.maximum(half, 1e-300))
    if degrees % 2 == 0:
        total = sum(np.exp(-half + j * log_half - math.lgamma(j + 1)) for j in range(degrees // 2))
    else:
        total = np.asarray(_erfc(np.sqrt(half)), dtype=float)
        for j in range(1, (degrees - 1) // 2 + 1):
            total = total + np.exp(-half + (j - 0.5) * log_half - math.lgamma(j + 0.5))
    return np.where(half > 0, total, 1.0)


Z = np.linspace(-10, 10, 1201)
NORMAL = np.exp(-Z * Z / 2) / math.sqrt(2 * math.pi)


def noncentral_t_cdf(t, degrees, delta):
    # P(Z + delta <= t S) for t > 0, S the square root of chi-square over its degrees.
    shifted = Z + delta
    inner = np.where(shifted <= 0, 1.0, chi_square_survival(degrees * (np.maximum(shifted, 0) / t) ** 2, degrees))
    return float(np.trapezoid(NORMAL * inner, Z))


def closed_form(ratio, count=SAMPLES, confidence=0.95):
    """Upper bound on P(X < 0) from a sample of COUNT whose mean is RATIO sample sigmas."""
    t = math.sqrt(count) * ratio
    low, high = -5.0, t + 5.0
    for _ in range(60):
        middle = (low + high) / 2
        if noncentral_t_cdf(t, count - 1, middle) > confidence:
            low = middle
        else:
            high = middle
    return 0.5 * math.erfc(low / math.sqrt(count) / math.sqrt(2))


def exact_samples(mean, sigma, count=SAMPLES, seed=1):
    """Samples whose mean and sample sigma (n - 1) are exactly MEAN and SIGMA."""
    z = np.random.default_rng(seed).standard_normal(count)
    return mean + sigma * (z - z.mean()) / z.std(ddof=1)


def ratio_for(p, count=SAMPLES):
    low, high = 0.5, 30.0
    for _ in range(60):
        middle = (low + high) / 2
        if closed_form(middle, count) > p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def corner(lobes_by_supply):
    """A corner's p(v) from a list of samples, each {mV: Lobes}."""
    return stats.failure_probability(lobes_by_supply)


# TARGET
def test_the_target_is_the_bank_loss_spread_over_the_cells_on_the_rail():
    assert TARGET == pytest.approx(0.001 / 65536, rel=1e-3)
    assert TARGET == pytest.approx(1.5266e-8, rel=1e-4)
    # Second review, case 1: the 256-cell target is 256 times looser.
    assert stats.target_probability(256) == pytest.approx(3.9e-6, rel=0.01)
    for cells, loss in ((0, 1e-3), (65536, 0.0), (65536, 1.0), (2.5, 1e-3)):
        with pytest.raises(stats.StatsError):
            stats.target_probability(cells, loss)


# R15: THE HAND CHECK
@pytest.mark.parametrize("mean, sigma", [(0.060, 0.012), (0.045, 0.007), (0.030, 0.010)])
def test_p_of_v_matches_the_closed_form(mean, sigma):
    samples = exact_samples(mean, sigma)
    expected = closed_form(mean / sigma)
    assert stats.tail_bound(samples) == pytest.approx(expected, rel=0.10)
    # Two states at one supply: p(v) is the sum.
    other = exact_samples(0.050, 0.008, seed=2)
    lobes = [{300: Lobes(a, b)} for a, b in zip(samples, other)]
    point = corner(lobes)[300]
    assert point.p == pytest.approx(expected + closed_form(0.050 / 0.008), rel=0.10)


def test_the_closed_form_itself_against_the_approximate_tolerance_factor():
    # With 40 samples and 95% confidence, the one-sided factor that covers 99%
    # of a normal population is the ratio whose bound is 1e-2. The approximation
    # of the NIST/SEMATECH e-Handbook of Statistical Methods, section 7.2.6.3,
    # lies within 1% of it.
    z_p, z_g = 2.326348, 1.644854
    a = 1 - z_g**2 / (2 * (SAMPLES - 1))
    b = z_p**2 - z_g**2 / SAMPLES
    assert ratio_for(0.01) == pytest.approx((z_p + math.sqrt(z_p**2 - a * b)) / a, rel=0.01)


@pytest.mark.parametrize("scale, meets", [(0.9, True), (1.1, False)])
def test_a_supply_just_below_or_just_above_the_target(scale, meets):
    ratio = ratio_for(scale * TARGET)
    state = exact_samples(ratio * 0.010, 0.010)
    safe = exact_samples(0.200, 0.010, seed=3)
    samples = [{300: Lobes(a, b), 310: Lobes(b, b)} for a, b in zip(state, safe)]
    points = corner(samples)
    assert points[300].p == pytest.approx(scale * TARGET, rel=0.10)
    assert (points[300].p <= TARGET) is meets
    assert stats.corner_floor(points, TARGET) == (300 if meets else 310)


def test_the_bound_is_an_upper_bound():
    # Using the fit's point estimate, or a lower bound, would move the floor down.
    samples = exact_samples(0.050, 0.010)
    point_estimate = 0.5 * math.erfc(5.0 / math.sqrt(2))
    assert stats.tail_bound(samples) > 20 * point_estimate
    assert stats.tail_bound(samples, confidence=0.5) == pytest.approx(point_estimate, rel=0.5)


def test_the_bound_covers_the_true_tail_in_95_percent_of_sample_sets():
    # A second calculation of p(v) at p = 1e-2: draw 100000 sets of 40 from a
    # population with P(X < 0) = 1e-2 and count the sets whose bound lies at or
    # above 1e-2. The bound falls as t = sqrt(n) mean / sigma rises, so a set
    # covers the true tail when its t is at most the t whose bound is 1e-2.
    p_true = 0.01
    z = 2.326348
    population = np.random.default_rng(7).standard_normal(1_000_000) + z
    assert np.mean(population < 0) == pytest.approx(p_true, rel=0.03)
    low, high = 0.5, 10.0
    for _ in range(50):
        middle = (low + high) / 2
        if stats.tail_bound(exact_samples(middle, 1.0)) > p_true:
            low = middle
        else:
            high = middle
    draws = np.random.default_rng(8).standard_normal((100_000, SAMPLES)) + z
    ratio = draws.mean(axis=1) / draws.std(axis=1, ddof=1)
    covered = np.mean(ratio <= low)
    assert covered == pytest.approx(0.95, abs=0.003)


# THE BOUND AGAINST A QUADRATURE IN 30 DIGITS
# A second calculation of the noncentral t apart from ligret.stats: mpmath
# integrates Phi(t s / sqrt(nu) - delta) over the density of the chi variable
# s = sqrt(V) itself (not over ln V, as ligret.stats does), in 30 significant
# digits, and solves for delta by its own root finder.
def mp_noncentral_t_cdf(t, degrees, delta):
    with mp.workdps(30):
        nu = mp.mpf(degrees)
        norm = mp.power(2, nu / 2 - 1) * mp.gamma(nu / 2)
        peak = mp.sqrt(nu - 1)

        def integrand(s):
            return s ** (nu - 1) * mp.exp(-s * s / 2) / norm * mp.ncdf(mp.mpf(t) * s / mp.sqrt(nu) - delta)

        return mp.quad(integrand, [0, peak / 2 + mp.mpf(0.5), peak + 1, peak + 4, peak + 10, mp.inf])


def mp_tail_bound(t, count, confidence):
    with mp.workdps(30):
        delta = mp.findroot(lambda d: mp_noncentral_t_cdf(t, count - 1, d) - confidence, (t - 8, t + 8),
                            solver="anderson", tol=mp.mpf(10) ** -25)
        return float(mp.ncdf(-delta / mp.sqrt(count)))


def test_the_second_calculation_against_a_closed_form_at_one_degree_of_freedom():
    # With one degree of freedom and t = 0, P(T <= 0) = P(Z + delta <= 0) = Phi(-delta).
    assert float(mp_noncentral_t_cdf(0.0, 1, 1.3)) == pytest.approx(0.5 * math.erfc(1.3 / math.sqrt(2)),
                                                                    rel=1e-15, abs=0)
    # The central t with 3 degrees of freedom: P(T <= 1) = 1/2 + (atan(x) + x / (1 + x^2)) / pi, x = 1 / sqrt(3).
    x = 1 / math.sqrt(3)
    assert float(mp_noncentral_t_cdf(1.0, 3, 0.0)) == pytest.approx(
        0.5 + (math.atan(x) + x / (1 + x * x)) / math.pi, rel=1e-15, abs=0)


@pytest.mark.parametrize("degrees", [1, 3, 39])
@pytest.mark.parametrize("t", [-1.0, 3.0, 10.0])
@pytest.mark.parametrize("shift", [-2.0, 1.0])
def test_the_noncentral_t_matches_the_quadrature(degrees, t, shift):
    delta = t + shift
    assert stats.noncentral_t_cdf(t, degrees, delta) == pytest.approx(float(mp_noncentral_t_cdf(t, degrees, delta)),
                                                                      rel=1e-10, abs=0)


# The product's confidence at its sample counts (4 and 40, the --mc of the
# tests and of the default run), a bound near the target, and two at other
# confidences.
@pytest.mark.parametrize("ratio, count, confidence", [
    (5.0, 4, 0.95), (5.5, 40, 0.95), (7.5, 40, 0.95), (0.2, 40, 0.95), (1.5, 2, 0.95), (5.5, 40, 0.5),
    (3.0, 40, 0.999),
])
def test_the_bound_matches_the_quadrature(ratio, count, confidence):
    samples = exact_samples(ratio, 1.0, count=count)
    t = math.sqrt(count) * ratio
    expected = mp_tail_bound(t, count, confidence)
    assert stats.tail_bound(samples, confidence) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss ligret:stats-one-degree: at one degree of freedom and t = 35 the "
                                       "801 nodes over ln V do not resolve the step of Phi; the bound at confidence "
                                       "0.5 is 1.2e-4 of itself off")
def test_the_bound_at_one_degree_of_freedom_and_a_large_t():
    t = 35.0
    samples = exact_samples(t / math.sqrt(2), 1.0, count=2)
    assert stats.tail_bound(samples, 0.5) == pytest.approx(mp_tail_bound(t, 2, 0.5), rel=1e-9, abs=0)


@pytest.mark.parametrize("confidence", [1.0, 1 + 1e-9, 1.5, 0.0, -1e-9, -0.5])
def test_a_confidence_outside_0_to_1_fails(confidence):
    samples = exact_samples(0.050, 0.010)
    with pytest.raises(stats.StatsError, match=r"confidence .*: a probability between 0 and 1"):
        stats.tail_bound(samples, confidence)
    with pytest.raises(stats.StatsError, match=r"confidence .*: a probability between 0 and 1"):
        stats.state_probability(samples, confidence)
    # Just inside, it runs.
    assert 0 < stats.tail_bound(samples, 1 - 1e-9) < 1
    assert 0 < stats.tail_bound(samples, 1e-9) < 1


# P(V) OF LOST STATES
def test_a_lost_state_counts_whatever_the_fit_says():
    # 199 samples near 100 mV and one lost state: the fit alone gives far
    # below 1e-10, the count gives 1 in 200.
    values = list(exact_samples(0.100, 0.001, count=199)) + [0.0]
    assert stats.tail_bound(values) < 1e-10
    assert stats.state_probability(values) == pytest.approx(1 / 200)


def test_with_one_lost_state_in_40_no_supply_meets_the_target():
    values = [0.050] * 39 + [0.0]
    assert stats.state_probability(values) >= 1 / 40
    assert stats.tail_bound(values) > TARGET


def test_all_states_lost_is_certain_failure():
    assert stats.state_probability([0.0] * SAMPLES) == 1.0


def test_a_fit_needs_two_distinct_samples():
    stats.tail_bound([0.05, 0.06])
    with pytest.raises(stats.StatsError, match="1 sample, at least 2"):
        stats.tail_bound([0.05])
    with pytest.raises(stats.StatsError, match="all 3 samples equal"):
        stats.tail_bound([0.05] * 3)


# FLOOR
def test_the_floor_needs_every_higher_supply_to_meet_the_target():
    p = {300: TARGET / 2, 310: TARGET * 2, 320: TARGET / 2, 330: TARGET / 10}
    assert stats.corner_floor(p, TARGET) == 320
    # A supply at exactly the target counts.
    assert stats.corner_floor({300: TARGET, 310: 0.0}, TARGET) == 300
    assert stats.corner_floor({300: TARGET * 1.0001, 310: 0.0}, TARGET) == 310


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_sets_the_floor_in_either_order(order):
    cold = {mv: (1.0 if mv < 430 else TARGET / 3) for mv in GRID}
    warm = {mv: (1.0 if mv < 340 else TARGET / 3) for mv in GRID}
    hot = {mv: (1.0 if mv < 300 else TARGET / 3) for mv in GRID}
    corners = [(("sf", -40), cold), (("sf", 27), warm), (("fs", 125), hot)][::order]
    floor = stats.worst_floor(dict(corners), TARGET)
    assert (floor.supply_mv, floor.corner, floor.volts) == (430, ("sf", -40), 0.43)
    assert floor.floors == {("sf", -40): 430, ("sf", 27): 340, ("fs", 125): 300}


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_corner_nearer_the_target(order):
    near = {300: 1.0, 310: TARGET * 0.9, 320: 0.0}
    far = {300: 1.0, 310: TARGET * 0.1, 320: 0.0}
    floor = stats.worst_floor(dict([("ss", far), ("tt", near)][::order]), TARGET)
    assert (floor.supply_mv, floor.corner) == (310, "tt")


def test_a_corner_with_no_floor_fails():
    with pytest.raises(stats.StatsError, match=r"corner \('sf', -40\): p\(v\) exceeds the target .* at 800 mV"):
        stats.worst_floor({("tt", 27): {790: 0.0, 800: 0.0}, ("sf", -40): {790: 0.0, 800: 1e-6}}, TARGET)


def test_counted_fraction_of_sample_drvs_above_each_supply():
    counted = stats.counted_fraction([0.10, 0.20, 0.30, 0.20], [100, 150, 200, 300])
    assert counted == {100: 0.75, 150: 0.75, 200: 0.25, 300: 0.0}


# GARBLED INPUT
def lobes(a, b):
    return {mv: Lobes(a, b) for mv in GRID}


def test_garbled_input_fails():
    good = [lobes(0.1, 0.1), lobes(0.12, 0.09)]
    corner(good)
    short = lobes(0.1, 0.1)
    del short[500]
    with pytest.raises(stats.StatsError, match="sample 2: its supplies differ"):
        corner([good[0], short])
    with pytest.raises(stats.StatsError, match=r"500 mV: hold SNM: sample 2 is not finite"):
        corner([good[0], {**good[1], 500: Lobes(0.12, float("nan"))}])
    with pytest.raises(stats.StatsError, match="500 mV: a sample's entry is not a pair of lobes"):
        corner([good[0], {**good[1], 500: 0.1}])
    with pytest.raises(stats.StatsError, match="1 sample of hold lobes, at least 2"):
        corner(good[:1])
    with pytest.raises(stats.StatsError, match="sample 1: no hold lobes"):
        corner([{}, good[1]])
    with pytest.raises(stats.StatsError, match="DRVs: sample 2 is not finite"):
        stats.counted_fraction([0.1, float("inf")], [100])
    with pytest.raises(stats.StatsError, match="not a list of numbers"):
        stats.counted_fraction(["0.1", "low"], [100])
    with pytest.raises(stats.StatsError, match="its supplies differ from corner tt's"):
        stats.worst_floor({"tt": {300: 0.0}, "ss": {310: 0.0}}, TARGET)
    with pytest.raises(stats.StatsError, match="is not a probability"):
        stats.corner_floor({300: float("nan")}, TARGET)


# R3: FOLDED SAMPLE DRVS
def folded(count=SAMPLES, seed=11, centre=0.200, spread=0.020, slope=0.5):
    """Per-state DRVs moved in opposite directions by one mismatch draw, and the hold lobes they give.

    A state's hold SNM rises with SLOPE above its own DRV, and a sample with a
    lost state has both lobes 0 V.
    """
    x = np.random.default_rng(seed).standard_normal(count)
    drv_q0, drv_q1 = centre + spread * x, centre - spread * x
    samples = []
    for q0, q1 in zip(drv_q0, drv_q1):
        sample = {}
        for mv in GRID:
            v = mv / 1000
            sample[mv] = Lobes(slope * (v - q0), slope * (v - q1)) if v > max(q0, q1) else Lobes(0.0, 0.0)
        samples.append(sample)
    return drv_q0, drv_q1, samples


def grid_floor(p_of_mv):
    return stats.corner_floor({mv: p_of_mv(mv) for mv in GRID}, TARGET)


def test_r3_one_gaussian_on_folded_drvs_puts_the_floor_short_and_the_per_state_floor_holds():
    centre, spread = 0.200, 0.020
    drv_q0, drv_q1, samples = folded(centre=centre, spread=spread)
    drv = np.maximum(drv_q0, drv_q1)
    # The population's own floor: the sample fails when either state does, and
    # the two events are disjoint here, so P = 2 Phi(-(v - centre) / spread).
    true_floor = grid_floor(lambda mv: math.erfc((mv / 1000 - centre) / spread / math.sqrt(2)))
    # One Gaussian on the sample DRV, with the same 95% bound on its tail.
    single_floor = grid_floor(lambda mv: stats.tail_bound(mv / 1000 - drv))
    per_state_floor = stats.corner_floor(corner(samples), TARGET)
    assert true_floor == 320
    assert single_floor <= true_floor - 20
    assert per_state_floor >= true_floor


# SECOND REVIEW, CASE 2: FAVOURED STATES AT THE SEARCH BOTTOM
def test_case_2_favoured_states_at_the_search_bottom_do_not_move_the_floor():
    drv_q0, drv_q1, samples = folded(seed=12)
    # The drv bench prints the search bottom for a favoured state in 4 to 6
    # samples of 40. Those values carry no information about the cell.
    favoured = np.argsort(np.abs(drv_q0 - drv_q1))[-5:]
    printed = []
    for bottom in (0.05, 0.10):
        q0, q1 = drv_q0.copy(), drv_q1.copy()
        for index in favoured:
            if q0[index] < q1[index]:
                q0[index] = bottom
            else:
                q1[index] = bottom
        printed.append((q0, q1))
    floor = stats.corner_floor(corner(samples), TARGET)
    counted = [stats.counted_fraction(np.maximum(q0, q1), GRID) for q0, q1 in printed]
    assert counted[0] == counted[1]
    assert stats.corner_floor(corner(samples), TARGET) == floor
    # A Gaussian on the printed per-state DRVs would move with them.
    gaussian = [max(np.mean(q) + 5.54 * np.std(q, ddof=1) for q in pair) for pair in printed]
    assert abs(gaussian[0] - gaussian[1]) > 0.010


# WORST DRV
@pytest.mark.parametrize("order", [1, -1])
def test_worst_drv_takes_the_higher_corner_with_unequal_samples_in_either_order(order):
    drvs = dict([("tt", [0.110, 0.120, 0.130]), ("sf", [0.230, 0.250, 0.270])][::order])
    worst = stats.worst_drv(drvs)
    # sf: mean 0.25, sample sigma 0.02, so 0.31.
    assert worst.corner == "sf"
    assert worst.mean_plus_3sigma == pytest.approx(0.31)
    assert (worst.largest, worst.largest_corner) == (0.270, "sf")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drv_with_equal_means_takes_the_larger_sigma(order):
    drvs = dict([("ss", [0.19, 0.20, 0.21]), ("fs", [0.17, 0.20, 0.23])][::order])
    worst = stats.worst_drv(drvs)
    assert worst.corner == "fs"
    assert worst.mean_plus_3sigma == pytest.approx(0.29)
    assert (worst.largest, worst.largest_corner) == (0.23, "fs")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_drv_largest_sample_may_come_from_another_corner(order):
    # sf: mean 0.30, sigma 0.01, so 0.33. ff: mean 0.1055, sigma 0.0348, so 0.21,
    # with the largest sample, 0.32.
    drvs = dict([("ff", [0.10] * 39 + [0.32]), ("sf", [0.29, 0.30, 0.31])][::order])
    worst = stats.worst_drv(drvs)
    assert (worst.corner, worst.largest, worst.largest_corner) == ("sf", 0.32, "ff")
    assert worst.mean_plus_3sigma == pytest.approx(0.33)


def test_worst_drv_fails_on_an_empty_or_missing_corner():
    with pytest.raises(stats.StatsError, match="corner tt: 0 samples, at least 2"):
        stats.worst_drv({"sf": [0.2, 0.3], "tt": []})
    with pytest.raises(stats.StatsError, match="corner tt: no DRVs"):
        stats.worst_drv({"sf": [0.2, 0.3], "tt": None})
    with pytest.raises(stats.StatsError, match="no DRVs for corner fs"):
        stats.worst_drv({"sf": [0.2, 0.3], "tt": [0.1, 0.2]}, corners=["tt", "sf", "fs"])
    with pytest.raises(stats.StatsError, match="no corners"):
        stats.worst_drv({})
    with pytest.raises(stats.StatsError, match="corner sf: 1 sample,"):
        stats.worst_drv({"sf": [0.2]})
