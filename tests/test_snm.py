import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ligret.curves import CurveError, brute_lobes, butterfly_lobes, read_sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SWEEP = np.linspace(0.0, 1.8, 181)


def piecewise(start, stop):
    return SWEEP, np.interp(SWEEP, [0.0, start, stop, 1.8], [1.8, 1.8, 0.0, 0.0])


def step():
    # Two forced points 2 uV apart carry the step, so the threshold sits at 0.9 V.
    forced = np.sort(np.concatenate([SWEEP[SWEEP != 0.9], [0.9 - 1e-6, 0.9 + 1e-6]]))
    return forced, np.where(forced < 0.9, 1.8, 0.0)


def tanh(floor, threshold, gain):
    return SWEEP, floor + (1.8 - floor) * 0.5 * (1 - np.tanh(gain * (SWEEP - threshold)))


def pair_with_side(offsets, sides):
    # Curves either side of the line Q + QB = 1.8, so that the square on the diagonal
    # QB - Q = offset has the given side. The side must rise more slowly than the
    # offset for both forced voltages to ascend.
    offsets, sides = np.asarray(offsets, dtype=float), np.asarray(sides, dtype=float)
    forward = (1.8 + sides - offsets)[::-1] / 2, (1.8 + sides + offsets)[::-1] / 2
    reverse = (1.8 - sides + offsets) / 2, (1.8 - sides - offsets) / 2
    return forward, reverse


def write_sweep(path, curve):
    rows = "".join(f" {forced:.8e}  {response:.8e}\n" for forced, response in zip(*curve))
    path.write_text(" v-sweep         v(xdut.qb)\n" + rows)


def write_rundir(rundir, read, hold):
    for bias, (forward, reverse) in (("read", read), ("hold", hold)):
        write_sweep(rundir / f"snm_{bias}_fwd.dat", forward)
        write_sweep(rundir / f"snm_{bias}_rev.dat", reverse)


def run_snm(*arguments, cwd=None, rundir_variable=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if rundir_variable is not None:
        environment["SIGNOFF_DIR"] = str(rundir_variable)
    return subprocess.run(
        [sys.executable, "-m", "ligret.post", "snm", *map(str, arguments)],
        cwd=cwd or ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_ideal_step_inverters():
    lobes = butterfly_lobes(step(), step())
    assert lobes.a == pytest.approx(0.9, abs=1e-5)
    assert lobes.b == pytest.approx(0.9, abs=1e-5)


def test_piecewise_linear_pair():
    # Curve 1 falls from (0.4, 1.8) to (1.0, 0) and curve 2 from (1.8, 0.6) to (0, 1.2).
    # Lobe a runs from (0, 1.2) to 1.2 + s = 3.0 - 3s, and lobe b from (1.0, 0) to 1.0 + s = 3.6 - 3s.
    lobes = butterfly_lobes(piecewise(0.4, 1.0), piecewise(0.6, 1.2))
    assert lobes.a == pytest.approx(0.45, abs=1e-9)
    assert lobes.b == pytest.approx(0.65, abs=1e-9)
    assert lobes.snm == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize(
    "offsets, sides, a, b",
    [
        ([-1.8, -1.2, -0.6, -0.4, 0.0, 1.0, 1.8], [0, -0.5, 5e-4, -0.2, 0, 0.6, 0], 0.6, 0.5),
        ([-1.8, -1.0, 0.0, 0.4, 0.6, 1.2, 1.8], [0, -0.6, 0, 0.2, -5e-4, 0.5, 0], 0.5, 0.6),
        (
            [-1.8, -1.6, -1.2, -0.8, -0.6, -0.5, -0.3, 0.0, 0.2, 0.4, 1.8],
            [0, -0.2, 0, 0.25, 0, -0.05, 0, 0.1, -5e-4, 0.15, 0],
            0.15,
            0.2,
        ),
    ],
    ids=["larger-part-first", "larger-part-last", "larger-inner-lobe"],
)
def test_lobe_split_by_noise_keeps_its_larger_part(offsets, sides, a, b):
    # A run of 0.5 mV, as solver noise leaves where the curves nearly touch, splits
    # one lobe in two. In the last case a third stable point adds inner lobes, one
    # of them larger than the split lobe a.
    lobes = butterfly_lobes(*pair_with_side(offsets, sides))
    assert (lobes.a, lobes.b) == pytest.approx((a, b), abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_lobes_report_the_smaller(tmp_path, swap):
    pair = (piecewise(0.4, 1.0), piecewise(0.6, 1.2))
    read = pair[::-1] if swap else pair
    write_rundir(tmp_path, read, (step(), step()))
    result = run_snm(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == [
        "read_snm_v",
        "hold_snm_v",
        "read_snm_lobe_a_v",
        "read_snm_lobe_b_v",
        "hold_snm_lobe_a_v",
        "hold_snm_lobe_b_v",
    ]
    assert values["read_snm_v"] == pytest.approx(0.45, abs=1e-6)
    assert values["read_snm_lobe_a_v"] == pytest.approx(0.65 if swap else 0.45, abs=1e-6)
    assert values["read_snm_lobe_b_v"] == pytest.approx(0.45 if swap else 0.65, abs=1e-6)
    assert values["hold_snm_v"] == pytest.approx(0.9, abs=1e-5)


def test_rundir_from_variable_then_current_folder(tmp_path):
    write_rundir(tmp_path, (step(), step()), (step(), step()))
    from_variable = run_snm(rundir_variable=tmp_path)
    from_folder = run_snm(cwd=tmp_path)
    assert from_variable.returncode == 0, from_variable.stderr
    assert from_folder.stdout == from_variable.stdout


def test_rotated_axes_against_brute_search():
    forward = tanh(0.12, 0.75, 8.0)
    reverse = tanh(0.20, 0.95, 5.0)
    rotated = butterfly_lobes(forward, reverse)
    brute = brute_lobes(forward, reverse)
    assert rotated.a == pytest.approx(brute.a, abs=2e-3)
    assert rotated.b == pytest.approx(brute.b, abs=2e-3)
    assert abs(rotated.a - rotated.b) > 0.1


def test_brute_search_reaches_the_ends_of_the_sweeps():
    # The lobes of ideal step inverters are squares that run to the ends of both sweeps.
    lobes = brute_lobes(step(), step())
    assert lobes.a == pytest.approx(0.9, abs=2e-3)
    assert lobes.b == pytest.approx(0.9, abs=2e-3)


def test_one_lobe_fails(tmp_path):
    stuck = tanh(0.3, 0.9, 10.0)
    weak = SWEEP, 1.0 + 0.25 * (1 - np.tanh(10.0 * (SWEEP - 0.9)))
    with pytest.raises(CurveError, match="one lobe"):
        butterfly_lobes(stuck, weak)
    write_rundir(tmp_path, (stuck, weak), (step(), step()))
    result = run_snm(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "one lobe" in result.stderr


def test_missing_file_fails(tmp_path):
    write_rundir(tmp_path, (step(), step()), (step(), step()))
    (tmp_path / "snm_hold_rev.dat").unlink()
    result = run_snm(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm_hold_rev.dat" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_rundir(tmp_path, (step(), step()), (step(), step()))
    path = tmp_path / "snm_read_fwd.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:50] + ["Error: timestep too small\n"] + lines[50:]))
    result = run_snm(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm_read_fwd.dat: line 51" in result.stderr


@pytest.mark.parametrize(
    "body, message",
    [
        ("", "0 data rows"),
        ("0 1.8\n" * 3, "3 data rows"),
        ("".join(f"{0.1 * i:.2f} 1.0\n" for i in range(12)).replace("1.0\n", "1.0 2.0\n", 1), "columns"),
        ("".join(f"{0.1 * min(i, 6):.2f} 1.0\n" for i in range(12)), "repeats 0.6 V"),
        ("".join(f"{0.1 * (i if i != 5 else 3):.2f} 1.0\n" for i in range(12)), "turns back"),
        ("".join(f"{0.1 * i:.2f} {'nan' if i == 4 else '1.0'}\n" for i in range(12)), "NaN"),
        ("".join(f"{0.1 * i:.2f} 1.0 {0.1 * i + (0.01 if i == 7 else 0):.2f} 1.0\n" for i in range(12)), "disagree"),
    ],
    ids=["empty", "short", "ragged", "duplicate", "non-monotonic", "nan", "scales"],
)
def test_bad_sweep_fails(tmp_path, body, message):
    path = tmp_path / "snm_read_fwd.dat"
    path.write_text(" v-sweep v(xdut.qb)\n" + body)
    with pytest.raises(CurveError, match=message):
        read_sweep(path)


def test_ten_rows_are_the_fewest(tmp_path):
    path = tmp_path / "snm_read_fwd.dat"
    write_sweep(path, (SWEEP[:10], SWEEP[:10]))
    assert read_sweep(path)[0] == pytest.approx(SWEEP[:10])
    write_sweep(path, (SWEEP[:9], SWEEP[:9]))
    with pytest.raises(CurveError, match="9 data rows, at least 10 needed"):
        read_sweep(path)


def test_ngspice_wrdata_with_scale_per_vector():
    forced, response = read_sweep(CASES / "wrdata_format.dat")
    assert forced == pytest.approx(np.linspace(0.0, 1.8, 19), abs=1e-9)
    assert response[0] == pytest.approx(1.79996328)
    assert response[9] == pytest.approx(0.9)


def outer_lobe_by_raster(forward, reverse, corner_v, pitch=1e-3):
    # Largest square between the curves inside Q < corner and QB > 1.8 - corner.
    from ligret.curves import _largest_square

    q_forward, qb_forward = forward
    qb_reverse, q_reverse = reverse
    q = np.arange(0.0, 1.8 + pitch / 2, pitch)
    qb = np.arange(0.0, 1.8 + pitch / 2, pitch)
    under_forward = qb[:, None] <= np.interp(q, q_forward, qb_forward)[None, :]
    right_of_reverse = q[None, :] >= np.interp(qb, qb_reverse, q_reverse)[:, None]
    corner = (q[None, :] <= corner_v) & (qb[:, None] >= 1.8 - corner_v)
    return _largest_square(under_forward & right_of_reverse & corner) * pitch


def test_weak_cell_with_inner_lobes_reports_outer_lobes():
    # Read curves of the cell of ratio 1 at sf (signoff sim snm --schematic), which
    # cross five times: a third stable point in the middle adds two small lobes,
    # and solver noise makes runs of 0.2 mV at both ends.
    rundir = CASES / "ratio_one_sf"
    forward = read_sweep(rundir / "snm_read_fwd.dat")
    reverse = read_sweep(rundir / "snm_read_rev.dat")
    lobes = butterfly_lobes(forward, reverse)
    assert lobes.a == pytest.approx(lobes.b, abs=1e-3)
    assert lobes.snm == pytest.approx(outer_lobe_by_raster(forward, reverse, corner_v=0.75), abs=2e-3)
    result = run_snm(rundir)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["read_snm_v"] < 0.25

