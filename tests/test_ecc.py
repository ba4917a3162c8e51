import math
from fractions import Fraction

import mpmath
import numpy as np
import pytest
import sympy

from ligret import ecc

HAMMING = ecc.Code(31, 26)
GRID = ecc.supply_grid(0.2, 0.8)
v = sympy.Symbol("v", positive=True)

# P(v) = a v exp(v/b), 1 pW at 0 V scale and rising e-fold every 100 mV.
POWER_SCALE_W = 1e-12
POWER_RISE_V = sympy.Rational(1, 10)
POWER = POWER_SCALE_W * v * sympy.exp(v / POWER_RISE_V)


# CLOSED FORM
def closed_forms(p, code=HAMMING):
    n, k = code.n, code.k
    return {
        "none": POWER / (1 - p) ** k,
        "hamming": sympy.Rational(n, k) * POWER / ((1 - p) ** n + n * p * (1 - p) ** (n - 1)),
        "limit": POWER / (1 - p),
    }


def on_grid(expression, grid=GRID):
    function = sympy.lambdify(v, expression, "mpmath")
    with mpmath.workdps(30):
        return np.array([float(function(mpmath.mpf(int(millivolts)) / 1000)) for millivolts in grid])


def minimising_supplies_mv(expression, low_mv, high_mv, step_mv=5):
    """Supplies in mV where d/dv log(EXPRESSION) rises through zero, each solved by nsolve in its bracket."""
    slope = sympy.diff(sympy.log(expression), v)
    function = sympy.lambdify(v, slope, "mpmath")
    points = [mpmath.mpf(millivolts) / 1000 for millivolts in range(low_mv, high_mv + 1, step_mv)]
    if points[-1] < mpmath.mpf(high_mv) / 1000:
        points.append(mpmath.mpf(high_mv) / 1000)
    with mpmath.workdps(30):
        slopes = [function(point) for point in points]
    return [float(sympy.nsolve(slope, v, (low, high), solver="anderson", prec=30)) * 1000
            for low, high, left, right in zip(points, points[1:], slopes, slopes[1:]) if left < 0 <= right]


# GAUSSIAN DRV
GAUSSIAN_MEAN_V = sympy.Rational(3, 10)
GAUSSIAN_SIGMA_V = sympy.Rational(3, 100)
GAUSSIAN_P = sympy.erfc((v - GAUSSIAN_MEAN_V) / (GAUSSIAN_SIGMA_V * sympy.sqrt(2))) / 2
# Minimising supplies in mV of the closed form, mean 0.3 V, sigma 0.03 V, 31,26.
GAUSSIAN_MINIMA_MV = {"none": 377.223, "hamming": 364.853, "limit": 322.250}


@pytest.fixture(scope="module")
def gaussian():
    p, power = on_grid(GAUSSIAN_P), on_grid(POWER)
    return p, power, ecc.study(GRID, p, power, HAMMING, 400)


@pytest.mark.parametrize("scheme", ecc.SCHEMES)
def test_gaussian_curves_match_the_closed_form(gaussian, scheme):
    p, power, _ = gaussian
    expected = on_grid(closed_forms(GAUSSIAN_P)[scheme])
    got = ecc.per_useful_bit(power, p, HAMMING)[scheme]
    np.testing.assert_allclose(got, expected, rtol=1e-9, atol=0)


@pytest.mark.parametrize("scheme", ecc.SCHEMES)
def test_gaussian_minimum_matches_the_closed_form(gaussian, scheme):
    _, _, found = gaussian
    roots = minimising_supplies_mv(closed_forms(GAUSSIAN_P)[scheme], 200, 800)
    assert roots == [pytest.approx(GAUSSIAN_MINIMA_MV[scheme], abs=0.001)]
    assert abs(found.minima[scheme].supply_mv - roots[0]) <= 1


# UNIFORM DRV
UNIFORM_LOW_V = sympy.Rational(2, 10)
UNIFORM_HIGH_V = sympy.Rational(4, 10)
UNIFORM_INSIDE = (UNIFORM_HIGH_V - v) / (UNIFORM_HIGH_V - UNIFORM_LOW_V)
UNIFORM_P = sympy.Piecewise((1, v < UNIFORM_LOW_V), (UNIFORM_INSIDE, v <= UNIFORM_HIGH_V), (0, True))


@pytest.fixture(scope="module")
def uniform():
    p, power = on_grid(UNIFORM_P), on_grid(POWER)
    return p, power, ecc.study(GRID, p, power, HAMMING, 400)


@pytest.mark.parametrize("scheme", ecc.SCHEMES)
def test_uniform_curves_match_the_closed_form(uniform, scheme):
    p, power, _ = uniform
    got = ecc.per_useful_bit(power, p, HAMMING)[scheme]
    # At 200 mV every cell fails, where the closed form divides by zero.
    assert p[0] == 1 and got[0] == np.inf
    expected = on_grid(closed_forms(UNIFORM_P)[scheme], GRID[1:])
    np.testing.assert_allclose(got[1:], expected, rtol=1e-9, atol=0)


def test_uniform_no_coding_is_least_at_the_top_of_the_drv_range(uniform):
    # Inside the range log(P / (1-p)**26) falls by 26/(v - a) - 1/v - 1/b, which stays
    # positive up to b, and above b p is 0 and P rises. So the minimum is the kink at b.
    _, _, found = uniform
    inside = sympy.diff(sympy.log(closed_forms(UNIFORM_INSIDE)["none"]), v)
    above = sympy.diff(sympy.log(POWER), v)
    assert inside.subs(v, UNIFORM_HIGH_V) < 0 < above.subs(v, UNIFORM_HIGH_V)
    assert minimising_supplies_mv(closed_forms(UNIFORM_INSIDE)["none"], 201, 400, 1) == []
    assert found.minima["none"].supply_mv == 400


def test_uniform_hamming_is_least_just_below_the_kink(uniform):
    # The word loss of Hamming is second order in p, so its slope in p is 0 at b and the
    # minimum lies inside the range, where p is about 0.3%.
    _, _, found = uniform
    roots = minimising_supplies_mv(closed_forms(UNIFORM_INSIDE)["hamming"], 201, 400, 1)
    assert roots == [pytest.approx(399.417, abs=0.001)]
    assert abs(found.minima["hamming"].supply_mv - roots[0]) <= 1


def test_uniform_limit_is_least_inside_the_range(uniform):
    # 1/v + 1/b = 1/(v - a) with a = 0.2 V and b = 0.1 V gives v = (1 + sqrt 3)/10 V.
    _, _, found = uniform
    roots = minimising_supplies_mv(closed_forms(UNIFORM_INSIDE)["limit"], 201, 400)
    assert roots == [pytest.approx(float((1 + sympy.sqrt(3)) / 10) * 1000, abs=1e-6)]
    assert abs(found.minima["limit"].supply_mv - roots[0]) <= 1


# HAND CALCULATION
def test_hand_calculation_at_one_point():
    p, power = Fraction(1, 1000), Fraction(1, 10 ** 12)
    retain = 1 - p
    none = power / retain ** 26
    hamming = Fraction(31, 26) * power / (retain ** 31 + 31 * p * retain ** 30)
    limit = power / retain
    # 0.999**26 = 0.974336..., so no coding costs 1.02634 pW per useful bit.
    assert float(none) == pytest.approx(1.026337e-12, rel=1e-6)
    # 0.999**31 + 0.031 * 0.999**30 = 0.999535..., and 31/26 of 1 pW over it is 1.19286 pW.
    assert float(hamming) == pytest.approx(1.192862e-12, rel=1e-6)
    assert float(limit) == pytest.approx(1.001001e-12, rel=1e-6)
    got = ecc.per_useful_bit([1e-12], [1e-3], HAMMING)
    assert got["none"][0] == pytest.approx(float(none), rel=1e-12)
    assert got["hamming"][0] == pytest.approx(float(hamming), rel=1e-12)
    assert got["limit"][0] == pytest.approx(float(limit), rel=1e-12)


def test_a_tiny_p_still_counts():
    got = ecc.per_useful_bit([1.0], [1e-15], HAMMING)
    assert got["none"][0] - 1 == pytest.approx(26e-15, rel=1e-3)
    assert got["limit"][0] - 1 == pytest.approx(1e-15, rel=1e-2)


def test_every_cell_failing_costs_infinite_power():
    got = ecc.per_useful_bit([1e-12, 0.0], [1.0, 1.0], HAMMING)
    for scheme in ecc.SCHEMES:
        assert list(got[scheme]) == [np.inf, np.inf]


# POWER PER CELL
def test_rail_draw_enters_the_power():
    assert ecc.regulated_power(0) == pytest.approx(1.8 * 1.5e-12, rel=1e-15)
    assert ecc.regulated_power([1e-12, 2e-12], 0) == pytest.approx([1.8e-12, 3.6e-12], rel=1e-15)
    p = on_grid(GAUSSIAN_P)
    current = 1e-12 * np.exp((GRID / 1000 - 0.4) / 0.1)
    budget = ecc.study(GRID, p, ecc.regulated_power(current), HAMMING, 467)
    doubled = ecc.study(GRID, p, ecc.regulated_power(current, 2 * ecc.RAIL_DRAW_BUDGET_A), HAMMING, 467)
    # A larger fixed draw flattens P, so the least supply moves up toward the floor.
    assert doubled.minima["none"].supply_mv > budget.minima["none"].supply_mv
    assert doubled.minima["none"].value > budget.minima["none"].value


def test_paper_power_is_supply_times_current():
    assert list(ecc.paper_power([200, 500], [2e-12, 4e-12])) == pytest.approx([0.4e-12, 2e-12], rel=1e-15)


def test_regulator_and_paper_pick_different_schemes():
    # The regulated P falls only with the cell current, and its fixed rail draw does not fall at all, so the
    # lower supply Hamming allows saves less than its 31/26 cells cost. The paper's v I(v) also falls with v.
    p = on_grid(GAUSSIAN_P)
    current = 1e-12 * np.exp((GRID / 1000 - 0.4) / 0.1)
    regulated = ecc.study(GRID, p, ecc.regulated_power(current), HAMMING, 467)
    paper = ecc.study(GRID, p, ecc.paper_power(GRID, current), HAMMING, 467)
    assert regulated.best == "none"
    assert paper.best == "hamming"


# STUDY
def test_saving_is_against_no_coding_at_the_floor(gaussian):
    p, power, found = gaussian
    reference = ecc.per_useful_bit(power, p, HAMMING)["none"][GRID == 400][0]
    assert found.reference == reference
    for scheme in ecc.SCHEMES:
        assert found.minima[scheme].saving == pytest.approx(1 - found.minima[scheme].value / reference, rel=1e-15)
    assert found.best == min(ecc.CODED_SCHEMES, key=lambda scheme: found.minima[scheme].value)


@pytest.mark.parametrize("floor_mv", [199, 801, 400.5, True, None])
def test_floor_outside_the_grid_fails(gaussian, floor_mv):
    p, power, _ = gaussian
    with pytest.raises(ecc.EccError, match="floor"):
        ecc.study(GRID, p, power, HAMMING, floor_mv)


# PICKING THE LEAST
def test_least_does_not_depend_on_the_grid_order():
    grid = np.array([300, 400, 500, 600])
    values = np.array([4.0, 2.0, 3.0, 2.5])
    assert ecc.least(grid, values) == (400, 2.0)
    assert ecc.least(grid[::-1], values[::-1]) == (400, 2.0)


def test_equal_values_go_to_the_lower_supply():
    grid = np.array([300, 400, 500])
    values = np.array([1.0, 3.0, 1.0])
    assert ecc.least(grid, values) == (300, 1.0)
    assert ecc.least(grid[::-1], values[::-1]) == (300, 1.0)


def test_least_skips_infinite_values():
    assert ecc.least([200, 300, 400], [np.inf, 5.0, 6.0]) == (300, 5.0)


def test_best_scheme_does_not_depend_on_the_order():
    higher = ecc.Minimum(350, 2e-12, 0.1)
    lower = ecc.Minimum(380, 1e-12, 0.5)
    assert ecc.best_scheme({"none": higher, "hamming": lower}) == "hamming"
    assert ecc.best_scheme({"hamming": lower, "none": higher}) == "hamming"
    assert ecc.best_scheme({"none": lower, "hamming": higher}) == "none"
    assert ecc.best_scheme({"hamming": higher, "none": lower}) == "none"


def test_best_scheme_tie_goes_to_the_lower_supply_then_no_coding():
    assert ecc.best_scheme({"none": (400, 1.0), "hamming": (390, 1.0)}) == "hamming"
    assert ecc.best_scheme({"hamming": (390, 1.0), "none": (400, 1.0)}) == "hamming"
    assert ecc.best_scheme({"none": (400, 1.0), "hamming": (400, 1.0)}) == "none"
    assert ecc.best_scheme({"hamming": (400, 1.0), "none": (400, 1.0)}) == "none"


@pytest.mark.parametrize("values", [[np.inf, np.inf, np.inf], [1.0, np.nan, 2.0], [1.0, -np.inf, 2.0]])
def test_least_of_a_garbled_curve_fails(values):
    with pytest.raises(ecc.EccError):
        ecc.least([300, 400, 500], values)


def test_least_of_unequal_lengths_fails():
    with pytest.raises(ecc.EccError, match="3 values for 2 supplies"):
        ecc.least([300, 400], [1.0, 2.0, 3.0])


# SUPPLY GRID
def test_grid_ends_at_vmax():
    grid = ecc.supply_grid(0.2, 0.8)
    assert grid[0] == 200 and grid[-1] == 800 and len(grid) == 601
    assert np.all(np.diff(grid) == 1)
    assert ecc.supply_grid(0.29, 0.58)[-1] == 580
    assert ecc.supply_grid(0.1, 0.7)[-1] == 700


@pytest.mark.parametrize("vmin, vmax, ends", [(0.2, 0.8006, (200, 800)), (0.1994, 0.8, (200, 800)),
                                              (0.2, 0.7999, (200, 799))])
def test_the_grid_rounds_inward_so_no_point_lies_past_a_bound(vmin, vmax, ends):
    grid = ecc.supply_grid(vmin, vmax)
    assert (grid[0], grid[-1]) == ends


def test_a_minimum_just_past_vmax_gives_vmax():
    grid = ecc.supply_grid(0.2, 0.8)
    assert ecc.least(grid, (grid - 801.0) ** 2 + 1) == (800, 2.0)


def test_a_grid_of_two_points():
    assert list(ecc.supply_grid(0.2, 0.201)) == [200, 201]


@pytest.mark.parametrize("vmin, vmax", [(0.2, 0.2), (0.8, 0.2), (0.2, 0.2004), (0, 0.8), (-0.1, 0.8),
                                        (float("nan"), 0.8), (0.2, float("inf")), ("0.2", 0.8), (True, 0.8)])
def test_bad_grid_fails(vmin, vmax):
    with pytest.raises(ecc.EccError):
        ecc.supply_grid(vmin, vmax)


# CODE
@pytest.mark.parametrize("text, n, k", [("31,26", 31, 26), ("7,4", 7, 4), ("3,1", 3, 1), (" 63, 57 ", 63, 57)])
def test_hamming_codes_parse(text, n, k):
    assert ecc.parse_code(text) == ecc.Code(n, k)


@pytest.mark.parametrize("text", ["31,25", "32,26", "26,31", "x", "31", "a,b", "0,0", "1,0", "31,26,3", "-31,26",
                                  "31.0,26", "1000000000000,1", "", None])
def test_other_codes_fail(text):
    with pytest.raises(ecc.EccError, match="is no Hamming code"):
        ecc.parse_code(text)


def test_code_checks_itself():
    with pytest.raises(ecc.EccError, match="is no Hamming code"):
        ecc.Code(31, 25)


# INTERPOLATION
def test_interpolation_is_linear_in_the_log():
    given = {millivolts: 1e-12 * math.exp(millivolts / 50) for millivolts in range(200, 810, 10)}
    got = ecc.interpolate(given, GRID)
    np.testing.assert_allclose(got, 1e-12 * np.exp(GRID / 50), rtol=1e-12)


def test_interpolation_keeps_the_given_points():
    given = {300: 1e-3, 310: 4e-5, 320: 1e-9}
    assert list(ecc.interpolate(given, [300, 310, 320], probability=True)) == pytest.approx([1e-3, 4e-5, 1e-9],
                                                                                           rel=1e-12)
    assert ecc.interpolate(given, [305], probability=True)[0] == pytest.approx(math.sqrt(1e-3 * 4e-5), rel=1e-12)


def test_a_p_of_zero_is_clipped_before_the_log():
    got = ecc.interpolate({300: 1e-10, 310: 0.0}, [300, 305, 310], probability=True)
    assert list(got) == pytest.approx([1e-10, 1e-155, 1e-300], rel=1e-9)


def test_a_p_of_one_is_kept():
    assert list(ecc.interpolate({200: 1.0, 210: 1.0}, [200, 205, 210], probability=True)) == [1.0, 1.0, 1.0]


@pytest.mark.parametrize("given, probability, message", [
    ({}, True, "0 supplies given"),
    ({300: 1e-3}, True, "1 supplies given"),
    ({300: 1e-3, 310: float("nan")}, True, "310 mV"),
    ({300: 1e-3, 310: 1.0000001}, True, "not a probability"),
    ({300: 1e-3, 310: -1e-20}, True, "not a probability"),
    ({300: 1e-12, 310: -1e-12}, False, "not positive"),
    ({300: 1e-12, 310: 0.0}, False, "not positive"),
    ({300: 1e-12, 310: float("inf")}, False, "not finite"),
    ({300: 1e-12, 310: "x"}, False, "not a number"),
    ({300.5: 1e-12, 310: 1e-12}, False, "whole number of mV"),
    ([(300, 1e-12), (310, 1e-12)], False, "supplies given"),
])
def test_garbled_values_fail(given, probability, message):
    with pytest.raises(ecc.EccError, match=message):
        ecc.interpolate(given, [300, 305, 310], probability=probability)


def test_a_value_above_one_is_no_error_for_a_current():
    assert list(ecc.interpolate({300: 2.0, 310: 8.0}, [300, 310])) == [2.0, 8.0]


def test_a_grid_outside_the_given_supplies_names_the_first_supply_outside():
    given = {millivolts: 1e-3 for millivolts in range(200, 810, 10)}
    assert len(ecc.interpolate(given, ecc.supply_grid(0.2, 0.8), probability=True)) == 601
    with pytest.raises(ecc.EccError, match="801 mV lies outside"):
        ecc.interpolate(given, ecc.supply_grid(0.2, 0.801), probability=True)
    with pytest.raises(ecc.EccError, match="199 mV lies outside"):
        ecc.interpolate(given, [500, 199, 900], probability=True)


# GARBLED INPUTS
@pytest.mark.parametrize("p, message", [([1e-3, float("nan")], "not a number"), ([1e-3, 1.0000001], "not a probability"),
                                        ([1e-3, -1e-20], "not a probability"), ([1e-3], "1 values for 2 supplies")])
def test_garbled_p_fails(p, message):
    with pytest.raises(ecc.EccError, match=message):
        ecc.per_useful_bit([1e-12, 1e-12], p, HAMMING)


@pytest.mark.parametrize("power", [[1e-12, -1e-30], [1e-12, float("nan")], [1e-12, float("inf")], []])
def test_garbled_power_fails(power):
    with pytest.raises(ecc.EccError):
        ecc.per_useful_bit(power, [1e-3, 1e-3], HAMMING)


def test_a_code_given_as_text_fails():
    with pytest.raises(ecc.EccError, match="not a Code"):
        ecc.per_useful_bit([1e-12], [1e-3], "31,26")


@pytest.mark.parametrize("current", [-1e-30, [1e-12, -1e-12], float("nan"), [1e-12, float("inf")], "x"])
def test_negative_or_garbled_current_fails(current):
    with pytest.raises(ecc.EccError):
        ecc.regulated_power(current)


def test_negative_rail_draw_fails():
    with pytest.raises(ecc.EccError, match="rail draw"):
        ecc.regulated_power(1e-12, -1e-15)


@pytest.mark.parametrize("grid, current", [([200, 300], [1e-12, -1e-12]), ([200, 300], [1e-12]),
                                           ([200.5, 300], [1e-12, 1e-12])])
def test_garbled_paper_power_fails(grid, current):
    with pytest.raises(ecc.EccError):
        ecc.paper_power(grid, current)


# PLOTS
def test_plots_are_written(tmp_path, gaussian):
    p, _, found = gaussian
    ecc.curves_plot(tmp_path / "curves.png", GRID, found.curves, "synthetic Gaussian DRV, no run", 400, found.minima)
    ecc.p_plot(tmp_path / "p.png", GRID, {"synthetic": p}, 1.5e-8, 400)
    for name in ("curves.png", "p.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_of_garbled_curves_fail(tmp_path):
    with pytest.raises(ecc.EccError):
        ecc.curves_plot(tmp_path / "curves.png", [200, 300], {"none": [1.0]}, "title", None, {})
    with pytest.raises(ecc.EccError):
        ecc.p_plot(tmp_path / "p.png", [200, 300], {"tt": [0.5, 1.5]}, 1.5e-8, None)
    assert not list(tmp_path.iterdir())
