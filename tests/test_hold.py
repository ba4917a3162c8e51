import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ligret import engine
from ligret.curves import CurveError, hold_lobes, read_hold

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "blocks" / "cell6t" / "benches" / "hold.sp"


def side_through(supply, stable_q1, metastable, stable_q0, lobe_a, lobe_b, beyond_q1=0.0, beyond_q0=0.0):
    """Offsets QB - Q from -SUPPLY to SUPPLY and the signed side of the square on each.

    The side is piecewise linear, zero at the corners, the stable points and
    the metastable point, with peaks of the given sides half way between: lobe b
    and lobe a, and the runs beyond the q1 and the q0 stable point.
    """
    corners = [-supply, stable_q1, metastable, stable_q0, supply]
    peaks = [beyond_q1, -lobe_b, lobe_a, -beyond_q0]
    middles = [(low + high) / 2 for low, high in zip(corners[:-1], corners[1:])]
    vertices = sorted(corners + middles)
    values = [0.0 if vertex in corners else peaks[middles.index(vertex)] for vertex in vertices]
    even = np.linspace(-supply, supply, 401)
    even = even[np.abs(even[:, None] - np.array(vertices)[None, :]).min(axis=1) > 1e-5]
    offsets = np.union1d(even, vertices)
    return offsets, np.interp(offsets, vertices, values)


def curves(supply, offsets, side):
    forward = ((supply + side - offsets)[::-1] / 2, (supply + side + offsets)[::-1] / 2)
    reverse = ((supply - side + offsets) / 2, (supply - side - offsets) / 2)
    return forward, reverse


def butterfly(supply, *points):
    return curves(supply, *side_through(supply, *points))


def write_sweep(path, curve):
    rows = "".join(f" {forced:.10e}  {response:.10e}\n" for forced, response in zip(*curve))
    path.write_text(" v-sweep         v(xdut.qb)\n" + rows)


def write_supply(rundir, millivolts, curves):
    write_sweep(rundir / f"hold_{millivolts}mv_fwd.dat", curves[0])
    write_sweep(rundir / f"hold_{millivolts}mv_rev.dat", curves[1])


# LOBES
def test_a_bistable_hold_butterfly_gives_both_lobes():
    lobes = hold_lobes(*butterfly(0.3, -0.28, 0.0, 0.27, 0.040, 0.030), 0.3)
    assert lobes.a == pytest.approx(0.040, rel=1e-6)
    assert lobes.b == pytest.approx(0.030, rel=1e-6)


def test_runs_beyond_the_stable_points_are_not_lobes():
    # Near the DRV the curves part by more than 1 mV beyond each stable point
    # (fs, sample 1, 100 mV: 2.2 mV beyond the q1 point, where lobe b is 1.1 mV).
    lobes = hold_lobes(*butterfly(0.1, -0.07, -0.02, 0.07, 0.0058, 0.0011, 0.0022, 0.0013), 0.1)
    assert lobes.a == pytest.approx(0.0058, rel=1e-6)
    assert lobes.b == pytest.approx(0.0011, rel=1e-6)


@pytest.mark.parametrize("lobe_b, kept", [(0.00105, True), (0.00095, False)])
def test_a_lobe_under_1_mv_is_solver_noise_and_the_state_is_lost(lobe_b, kept):
    lobes = hold_lobes(*butterfly(0.2, -0.18, 0.0, 0.18, 0.010, lobe_b), 0.2)
    assert (lobes.a > 0 and lobes.b > 0) is kept
    if not kept:
        assert (lobes.a, lobes.b) == (0.0, 0.0)


@pytest.mark.parametrize("stable_q1, kept", [(-0.101, True), (-0.099, False)])
def test_a_state_that_splits_by_half_the_supply_or_less_is_lost(stable_q1, kept):
    # sf, sample 2, 200 mV: the q1 stable point splits by 27 mV, so the cell
    # keeps q0 alone although the curves have two lobes.
    lobes = hold_lobes(*butterfly(0.2, stable_q1, 0.0, 0.18, 0.010, 0.005), 0.2)
    assert (lobes.b > 0) is kept
    assert (lobes.a > 0) is kept


def test_one_stable_point_gives_both_lobes_zero():
    supply = 0.1
    offsets = np.linspace(-supply, supply, 401)
    side = -0.05 * offsets * (supply**2 - offsets**2) / supply**2
    lobes = hold_lobes(*curves(supply, offsets, side), supply)
    assert (lobes.a, lobes.b) == (0.0, 0.0)


# RUN FOLDER
def test_a_run_folder_gives_the_lobes_of_every_supply(tmp_path):
    write_supply(tmp_path, 100, butterfly(0.1, -0.09, 0.0, 0.09, 0.005, 0.004))
    write_supply(tmp_path, 110, butterfly(0.11, -0.1, 0.0, 0.1, 0.009, 0.008))
    (tmp_path / "tb_hold.spice").write_text("* not a curve\n")
    lobes = read_hold(tmp_path)
    assert sorted(lobes) == [100, 110]
    assert lobes[110].a == pytest.approx(0.009, rel=1e-6)
    assert lobes[100].b == pytest.approx(0.004, rel=1e-6)


def test_the_post_command_prints_the_bench_figures(tmp_path):
    write_supply(tmp_path, 200, butterfly(0.2, -0.05, 0.0, 0.18, 0.010, 0.005))
    write_supply(tmp_path, 210, butterfly(0.21, -0.19, 0.0, 0.19, 0.012, 0.011))
    write_supply(tmp_path, 220, butterfly(0.22, -0.2, 0.0, 0.2, 0.016, 0.014))
    result = subprocess.run([sys.executable, "-m", "ligret.post", "hold", str(tmp_path)], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["hold_points"] == "3"
    assert float(figures["hold_both_lobes_v"]) == 0.21
    assert float(figures["hold_snm_top_v"]) == pytest.approx(0.014, rel=1e-6)


def test_a_cell_that_loses_a_state_at_the_highest_supply_fails_the_post_command(tmp_path):
    write_supply(tmp_path, 200, butterfly(0.2, -0.19, 0.0, 0.18, 0.010, 0.005))
    write_supply(tmp_path, 210, butterfly(0.21, -0.05, 0.0, 0.19, 0.012, 0.011))
    result = subprocess.run([sys.executable, "-m", "ligret.post", "hold", str(tmp_path)], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not hold both states at 210 mV, the highest supply" in result.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "hold_110mv_rev.dat").unlink(), "hold_110mv_rev.dat: file not found"),
    (lambda folder: (folder / "hold_11Omv_fwd.dat").write_text("x\n"), "not a hold curve name"),
    (lambda folder: (folder / "hold_110mv_fwd.dat").write_text(
        (folder / "hold_110mv_fwd.dat").read_text().replace("e-02", "e-0x", 1)), "is not numeric"),
    (lambda folder: [(folder / f"hold_110mv_{end}.dat").rename(folder / f"hold_120mv_{end}.dat")
                     for end in ("fwd", "rev")], "not from 0 V to the 120 mV of its name"),
    (lambda folder: [path.unlink() for path in folder.glob("hold_*")], "no hold curves"),
])
def test_a_garbled_run_folder_fails(tmp_path, damage, message):
    write_supply(tmp_path, 100, butterfly(0.1, -0.09, 0.0, 0.09, 0.005, 0.004))
    write_supply(tmp_path, 110, butterfly(0.11, -0.1, 0.0, 0.1, 0.009, 0.008))
    damage(tmp_path)
    with pytest.raises(CurveError, match=message):
        read_hold(tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(CurveError, match="run folder not found"):
        read_hold(tmp_path / "none")


# ONE MISMATCH DRAW
def test_the_supply_loop_keeps_the_mismatch_draw(tmp_path):
    # The curves at 790 mV and 800 mV after the whole loop from 50 mV equal
    # those of a run that starts at 790 mV, so alter redraws nothing and a
    # window of supplies, as CI's recomputation of the floor runs, gives the
    # same curves as the whole range.
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header, _ = engine.expand_libraries(
        f".lib {library} sf_mm\n.option seed=3\n.temp 27\n.param vdd=1.8\n"
        f".include {ROOT / 'blocks' / 'cell6t' / 'netlist' / 'cell6t.spice'}\n")
    deck = DECK.read_text().replace("**** begin user architecture code", header + "**** begin user architecture code")
    assert ".param hold_from=0.05\n" in deck
    for name, text in (("whole", deck), ("short", deck.replace(".param hold_from=0.05\n", ".param hold_from=0.79\n"))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "hold.sp").write_text(text)
        (folder / ".spiceinit").write_text((ROOT / "blocks" / "cell6t" / "cace" / "spiceinit").read_text())
        result = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
    whole, short = read_hold(tmp_path / "whole"), read_hold(tmp_path / "short")
    assert len(whole) == 76 and sorted(short) == [790, 800]
    for name in ("hold_790mv_fwd.dat", "hold_800mv_rev.dat"):
        assert (tmp_path / "whole" / name).read_text() == (tmp_path / "short" / name).read_text()
    assert whole[800] == short[800]
