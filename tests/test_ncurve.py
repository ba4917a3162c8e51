import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ligret.curves import MIN_POINTS, NCURVE_ZERO_A, CurveError, ncurve_figures, read_sweep
from ligret.post import ncurve
from test_benches import CELL, corner_lines, run_bench

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)
NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"


def cubic(a, b, c, k, sweep=SWEEP):
    return sweep, k * (sweep - a) * (sweep - b) * (sweep - c)


def cubic_figures(a, b, c, k):
    # The extrema of k (V - a)(V - b)(V - c) lie where 3 V^2 - 2 (a + b + c) V + (ab + bc + ca) = 0.
    # For k > 0 the smaller root is the peak between a and b and the larger the trough between b and c.
    total, pairs = a + b + c, a * b + b * c + c * a
    root = math.sqrt(total ** 2 - 3 * pairs)
    peak, trough = (total - root) / 3, (total + root) / 3

    def current(v):
        return k * (v - a) * (v - b) * (v - c)

    return {"svnm": b - a, "sinm": current(peak), "wtv": c - b, "wti": -current(trough)}


def mirror(curve):
    # The same cell seen from QB: V -> VDD - V and I -> -I.
    voltage, current = curve
    return VDD - voltage[::-1], -current[::-1]


def figures_of(curve):
    figures = ncurve_figures(curve)
    return {"svnm": figures.svnm, "sinm": figures.sinm, "wtv": figures.wtv, "wti": figures.wti}


def write_curve(path, curve):
    rows = "".join(f" {voltage:.10e} {current:.10e}\n" for voltage, current in zip(*curve))
    path.write_text(" v-sweep           injected\n" + rows)


def run_post(rundir):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "ligret.post", "ncurve", str(rundir)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ARITHMETIC
def test_cubic_with_hand_figures():
    # I = 1e-3 A/V^3 (V - 0.2)(V - 0.8)(V - 1.8). The extrema's equation is
    # 3 V^2 - 5.6 V + 1.96 = 0, with roots 7/15 V and 1.4 V, so
    # SINM = 1e-3 (4/15)(1/3)(4/3) A = 16/135 mA and WTI = 1e-3 (1.2)(0.6)(0.4) A = 0.288 mA.
    figures = ncurve_figures(cubic(0.2, 0.8, 1.8, 1e-3))
    assert (figures.a, figures.b, figures.c) == pytest.approx((0.2, 0.8, 1.8), abs=1e-9)
    assert figures.svnm == pytest.approx(0.6, abs=1e-9)
    assert figures.wtv == pytest.approx(1.0, abs=1e-9)
    assert figures.sinm == pytest.approx(16e-3 / 135, rel=1e-5)
    assert figures.wti == pytest.approx(0.288e-3, rel=1e-9)


@pytest.mark.parametrize("a, b, c, k", [
    (0.2, 0.8, 1.8, 1e-3),
    (0.1234, 0.7891, 1.65, 2e-3),
    (0.0, 0.95, 1.7, 5e-4),
], ids=["c-at-the-supply", "off-grid", "a-at-zero"])
def test_cubic_against_its_closed_form(a, b, c, k):
    expected = cubic_figures(a, b, c, k)
    found = figures_of(cubic(a, b, c, k))
    assert found["svnm"] == pytest.approx(expected["svnm"], abs=1e-5)
    assert found["wtv"] == pytest.approx(expected["wtv"], abs=1e-5)
    assert found["sinm"] == pytest.approx(expected["sinm"], rel=1e-4)
    assert found["wti"] == pytest.approx(expected["wti"], rel=1e-4)


@pytest.mark.parametrize("a, b, c, k", [(0.2, 0.8, 1.8, 1e-3), (0.1234, 0.7891, 1.65, 2e-3)],
                         ids=["c-at-the-supply", "off-grid"])
def test_mirror_exchanges_the_two_sides(a, b, c, k):
    # Seen from the other node, the stable point with Q high becomes the one with
    # Q low, so SVNM and WTV trade places, and so do SINM and WTI.
    curve = cubic(a, b, c, k)
    straight, mirrored = figures_of(curve), figures_of(mirror(curve))
    assert mirrored["svnm"] == pytest.approx(straight["wtv"], abs=1e-9)
    assert mirrored["wtv"] == pytest.approx(straight["svnm"], abs=1e-9)
    assert mirrored["sinm"] == pytest.approx(straight["wti"], rel=1e-12)
    assert mirrored["wti"] == pytest.approx(straight["sinm"], rel=1e-12)
    assert straight["sinm"] != pytest.approx(straight["wti"], rel=0.1)


def test_a_reversed_current_fails():
    voltage, current = cubic(0.1234, 0.7891, 1.65, 2e-3)
    with pytest.raises(CurveError, match="falls through zero first"):
        ncurve_figures((voltage, -current))


@pytest.mark.parametrize("current, count", [
    (1e-4 * (SWEEP - 0.9), "1 time,"),
    (1e-4 * (SWEEP + 0.1), "0 times"),
    (1e-3 * (SWEEP - 0.1) * (SWEEP - 0.5) * (SWEEP - 0.9) * (SWEEP - 1.3) * (SWEEP - 1.7), "5 times"),
], ids=["one-crossing", "no-crossing", "five-crossings"])
def test_a_curve_without_three_crossings_fails(current, count):
    with pytest.raises(CurveError, match=f"crosses zero {count}"):
        ncurve_figures((SWEEP, current))


def test_a_flat_curve_fails():
    with pytest.raises(CurveError, match="stays within"):
        ncurve_figures((SWEEP, np.full_like(SWEEP, 0.5 * NCURVE_ZERO_A)))


# LIMITS
@pytest.mark.parametrize("tail_a, passes", [(0.9e-9, True), (1.1e-9, False)])
def test_a_tail_within_the_zero_tolerance_ends_at_the_supply(tail_a, passes):
    # Solver noise leaves the last point a little below zero. Within the
    # tolerance the sweep's end is the stable point with Q high, past it the curve
    # has only two crossings.
    voltage, current = cubic(0.2, 0.8, 1.8, 1e-3)
    current = current.copy()
    # The tolerance is 1 nA, so the tail is given in amperes.
    current[-1] = -tail_a
    assert current[-2] < -NCURVE_ZERO_A
    if passes:
        assert ncurve_figures((voltage, current)).c == VDD
    else:
        with pytest.raises(CurveError, match="crosses zero 2 times"):
            ncurve_figures((voltage, current))


@pytest.mark.parametrize("points, passes", [(MIN_POINTS, True), (MIN_POINTS - 1, False)])
def test_the_fewest_points(tmp_path, points, passes):
    # Both samplings of this cubic hold all three crossings, so only the count decides.
    curve = cubic(0.25, 0.85, 1.8, 1e-3, np.linspace(0.0, VDD, points))
    write_curve(tmp_path / "ncurve.dat", curve)
    result = run_post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert ncurve_figures(curve).svnm == pytest.approx(0.6, abs=VDD / (points - 1))
    else:
        assert result.returncode == 1
        assert f"{points} data rows, at least {MIN_POINTS} needed" in result.stderr
        with pytest.raises(CurveError, match=f"{points} points"):
            ncurve_figures(curve)


# POST
def test_post_prints_the_figures_in_their_units(tmp_path):
    a, b, c, k = 0.1234, 0.7891, 1.65, 2e-3
    # A sweep written downward must give the same figures.
    voltage, current = cubic(a, b, c, k)
    write_curve(tmp_path / "ncurve.dat", (voltage[::-1], current[::-1]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert list(printed) == ["svnm_v", "sinm_ua", "wtv_v", "wti_ua"]
    expected = cubic_figures(a, b, c, k)
    assert printed["svnm_v"] == pytest.approx(expected["svnm"], abs=1e-5)
    assert printed["sinm_ua"] == pytest.approx(expected["sinm"] * 1e6, rel=1e-4)
    assert printed["wtv_v"] == pytest.approx(expected["wtv"], abs=1e-5)
    assert printed["wti_ua"] == pytest.approx(expected["wti"] * 1e6, rel=1e-4)


def test_a_missing_curve_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "ncurve.dat: file not found" in result.stderr
    folder = run_post(tmp_path / "nowhere")
    assert folder.returncode == 1 and "run folder not found" in folder.stderr


def test_a_garbled_curve_fails(tmp_path):
    write_curve(tmp_path / "ncurve.dat", cubic(0.2, 0.8, 1.8, 1e-3))
    lines = (tmp_path / "ncurve.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "ncurve.dat").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "line 501 is not numeric" in result.stderr


def test_a_curve_of_the_wrong_shape_names_its_file(tmp_path):
    write_curve(tmp_path / "ncurve.dat", (SWEEP, 1e-4 * (SWEEP - 0.9)))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert f"{tmp_path / 'ncurve.dat'}: the curve crosses zero 1 time," in result.stderr


# SIMULATION
INJECTION = """\
injection into Q at tt
.param vdd=1.8 level={level}
.temp 27
{corner}
.include cells.spice
xdut bl blb wl vcell 0 cell6t
vsup vcell 0 dc {{vdd}}
vwl wl 0 dc {{vdd}}
vbl bl 0 dc {{vdd}}
vblb blb 0 dc {{vdd}}
* The current into Q rises at 10 ns, holds for 200 ns and is released.
iinject 0 xdut.q dc 0 pwl(0 0 10n 0 10.1n {{level}} 210n {{level}} 210.1n 0)
.ic v(xdut.q)=0 v(xdut.qb)={{vdd}}
.control
tran 0.1n 400n
meas tran q_held find v(xdut.q) at=200n
meas tran q_end find v(xdut.q) at=400n
meas tran qb_end find v(xdut.qb) at=400n
.endc
.end
"""


def tools_or_fail():
    missing = [tool for tool in ("ngspice",) if shutil.which(tool) is None]
    assert not missing, f"{', '.join(missing)} not on PATH: the simulation cases cannot run"
    assert CELL.is_file(), f"{CELL} not found"


@pytest.fixture(scope="module")
def curve_tt(tmp_path_factory):
    """The N-curve of the schematic cell at tt from the committed ncurve deck."""
    tools_or_fail()
    folder = tmp_path_factory.mktemp("ncurve_tt")
    output = run_bench("ncurve", CELL.read_text(), folder)
    assert (folder / "ncurve.dat").is_file(), output[-2000:]
    figures = dict(ncurve(folder))
    assert 0.3 < figures["svnm_v"] < 1.2 and 10 < figures["sinm_ua"] < 1000, figures
    return ncurve_figures(read_sweep(folder / "ncurve.dat"))


@pytest.mark.parametrize("fraction, flips", [(0.9, False), (1.1, True)])
def test_an_injected_current_flips_the_cell_only_above_sinm(tmp_path, curve_tt, fraction, flips):
    (tmp_path / "cells.spice").write_text(CELL.read_text())
    deck = INJECTION.format(level=f"{fraction * curve_tt.sinm:.6e}", corner="\n".join(corner_lines("tt")))
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(rf"^(q_held|q_end|qb_end)\s*=\s*({NUMBER})", output,
                                                                re.MULTILINE)}
    assert result.returncode == 0 and len(values) == 3, output[-2000:]
    # With the word line on, the low node rests at the stable point a, near 0.2 V.
    split = values["q_end"] - values["qb_end"]
    if flips:
        assert split > VDD / 2, values
    else:
        assert split < -VDD / 2, values
        assert values["q_held"] < curve_tt.b, values
        assert values["q_end"] == pytest.approx(curve_tt.a, abs=0.005), values
