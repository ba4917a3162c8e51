import shutil
from pathlib import Path

import numpy as np
import pytest

from ligret import datasheet, engine
from ligret.leakage import LeakageError, read_sweep, sweep_figures

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "cell6t"
CELL = BLOCK / "netlist" / "cell6t.spice"
HEADER = " v-sweep           current           v(xdut.q)         v(xdut.qb)\n"


def sweep_rows(state, supplies_mv, current_a, lost_below_mv=0):
    """Rows of a leaksweep file from 1.8 V down, the state held from LOST_BELOW_MV up."""
    rows = []
    for millivolts in supplies_mv:
        volts = millivolts / 1000
        high, low = (volts, 0.0) if millivolts >= lost_below_mv else (volts / 2 + 0.01, volts / 2 - 0.01)
        q, qb = (high, low) if state == 1 else (low, high)
        rows.append(f" {volts:.10e}  {current_a:.10e}  {q:.10e}  {qb:.10e}\n")
    return rows


def write_state(folder, state, current_a=1e-12, lost_below_mv=0, supplies_mv=range(1800, 49, -1), header=HEADER):
    path = folder / f"leaksweep_q{state}.dat"
    path.write_text(header + "".join(sweep_rows(state, supplies_mv, current_a, lost_below_mv)))
    return path


def write_sweeps(folder, **state_one):
    write_state(folder, 0)
    write_state(folder, 1, **state_one)
    return folder


# READING
def test_a_sweep_gives_integer_supplies_currents_and_held_states(tmp_path):
    write_state(tmp_path, 0, current_a=1e-12, lost_below_mv=120)
    write_state(tmp_path, 1, current_a=3e-12, lost_below_mv=90)
    sweep = read_sweep(tmp_path)
    assert sweep.supplies_mv.dtype.kind == "i"
    assert list(sweep.supplies_mv) == list(range(50, 1801))
    assert np.allclose(sweep.mean_current_a(), 2e-12, rtol=1e-9)
    assert sweep.held[0][sweep.index_of(120)] and not sweep.held[0][sweep.index_of(119)]
    assert sweep.held[1][sweep.index_of(90)] and not sweep.held[1][sweep.index_of(89)]
    figures = dict(sweep_figures(tmp_path))
    assert figures == {"leaksweep_points": 1751, "leaksweep_top_pa": pytest.approx(2.0), "leaksweep_held_v": 0.12}


@pytest.mark.parametrize("lost_below", [(200, 300), (300, 200)])
def test_both_states_held_starts_at_the_higher_state_in_either_order(tmp_path, lost_below):
    write_state(tmp_path, 0, lost_below_mv=lost_below[0])
    write_state(tmp_path, 1, lost_below_mv=lost_below[1])
    assert read_sweep(tmp_path).held_from_mv() == 300


def test_a_state_held_again_below_a_loss_does_not_lower_the_held_supply(tmp_path):
    rows = sweep_rows(1, range(1800, 49, -1), 1e-12)
    rows[1800 - 400] = sweep_rows(1, [400], 1e-12, lost_below_mv=1000)[0]
    write_state(tmp_path, 0)
    (tmp_path / "leaksweep_q1.dat").write_text(HEADER + "".join(rows))
    assert read_sweep(tmp_path).held_from_mv() == 401


def test_a_cell_that_loses_a_state_at_the_highest_supply_fails(tmp_path):
    write_sweeps(tmp_path, lost_below_mv=1801)
    with pytest.raises(LeakageError, match="does not hold both states at 1800 mV"):
        read_sweep(tmp_path).held_from_mv()


@pytest.mark.parametrize("off_mv, fails", [(0.09, False), (0.11, True)])
def test_a_supply_off_the_grid_by_more_than_a_tenth_of_a_millivolt_fails(tmp_path, off_mv, fails):
    write_sweeps(tmp_path)
    path = tmp_path / "leaksweep_q1.dat"
    lines = path.read_text().splitlines(keepends=True)
    tokens = lines[500].split()
    tokens[0] = f"{float(tokens[0]) + off_mv / 1000:.10e}"
    lines[500] = " ".join(tokens) + "\n"
    path.write_text("".join(lines))
    if fails:
        with pytest.raises(LeakageError, match="mV off the 1 mV grid"):
            read_sweep(tmp_path)
    else:
        assert len(read_sweep(tmp_path).supplies_mv) == 1751


@pytest.mark.parametrize("supplies, message", [
    (range(1800, 50, -1), "from 51 mV to 1800 mV"),
    (range(1799, 49, -1), "from 50 mV to 1799 mV"),
    (range(1801, 47, -1), None),
    ([*range(1800, 700, -1), *range(699, 49, -1)], "skips from 699 mV to 701 mV"),
    ([*range(1800, 699, -1), *range(700, 49, -1)], "700 mV appears twice"),
], ids=["short-bottom", "short-top", "wider", "gap", "repeat"])
def test_a_sweep_that_does_not_cover_the_grid_fails(tmp_path, supplies, message):
    write_state(tmp_path, 0, supplies_mv=supplies)
    write_state(tmp_path, 1, supplies_mv=supplies)
    if message is None:
        assert list(read_sweep(tmp_path).supplies_mv[[0, -1]]) == [48, 1801]
    else:
        with pytest.raises(LeakageError, match=message):
            read_sweep(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(" 1.0000000000e-12 ", " 1.0000000000e-1x ", 1), "line 2 is not numeric"),
    (lambda text: text.replace(" 1.0000000000e-12 ", " nan ", 1), "line 2 holds NaN"),
    (lambda text: text.replace(" 1.0000000000e-12 ", " ", 1), "line 2 has 3 columns"),
    (lambda text: text.split("\n", 1)[1], "not the header"),
    (lambda text: text.replace("v(xdut.q) ", "v(xdut.qb) ", 1), "not the header"),
    (lambda text: HEADER, "no data rows"),
    (lambda text: "", "not the header"),
], ids=["garbled", "nan", "short-line", "no-header", "wrong-header", "header-only", "empty"])
def test_a_garbled_sweep_fails(tmp_path, damage, message):
    write_sweeps(tmp_path)
    path = tmp_path / "leaksweep_q1.dat"
    path.write_text(damage(path.read_text()))
    with pytest.raises(LeakageError, match=message):
        read_sweep(tmp_path)


def test_a_missing_state_or_folder_fails(tmp_path):
    write_state(tmp_path, 0)
    with pytest.raises(LeakageError, match="leaksweep_q1.dat: file not found"):
        read_sweep(tmp_path)
    with pytest.raises(LeakageError, match="run folder not found"):
        read_sweep(tmp_path / "none")


def test_states_on_different_supplies_fail(tmp_path):
    write_state(tmp_path, 0)
    write_state(tmp_path, 1, supplies_mv=range(1801, 49, -1))
    with pytest.raises(LeakageError, match="supplies differ"):
        read_sweep(tmp_path)


# BENCHES
def own_run(tmp_path, bench_name, vdd, cell=None, sheet=BLOCK / "cace" / "cell6t.yaml"):
    parsed = datasheet.parse(sheet, "cell6t")
    runner = engine.OwnEngine(parsed, parsed.bench(bench_name), "test", cell)
    folder = tmp_path / f"{bench_name}-{vdd}"
    runner.prepare(folder)
    job = engine.Job(1, "tt", vdd, 27, None, 1)
    try:
        return runner.run_job(job, folder / "job"), folder / "job"
    except engine.EngineError as error:
        return str(error), folder / "job"


def test_the_sweep_at_400_mv_matches_an_operating_point_of_the_leak_bench(tmp_path):
    # The second simulation: the leak bench's op per state at 0.4 V, tt, schematic.
    figures, folder = own_run(tmp_path, "leaksweep", 1.8)
    assert isinstance(figures, dict), figures
    sweep = read_sweep(folder)
    leak, _ = own_run(tmp_path, "leak", 0.4)
    assert isinstance(leak, dict), leak
    at = sweep.index_of(400)
    for state in (0, 1):
        assert sweep.current_a[state][at] * 1e12 == pytest.approx(leak[f"leak_q{state}_pa"], rel=0.05)
    assert figures["leaksweep_points"] == 1751
    assert figures["leaksweep_top_pa"] == pytest.approx(sweep.mean_current_a()[-1] * 1e12)


def test_the_sweep_carries_a_weak_state_down_to_where_an_operating_point_loses_it(tmp_path):
    # 100 GOhm from Q to VSS loses the stored 1 near 0.19 V. The leak bench's op
    # with the nodeset must agree 10 mV either side of where the sweep loses it.
    cell = tmp_path / "cell6t.spice"
    cell.write_text(CELL.read_text().replace(".ends", "Rextra Q VSS 1e11\n.ends"))
    figures, folder = own_run(tmp_path, "leaksweep", 1.8, cell)
    assert isinstance(figures, dict), figures
    sweep = read_sweep(folder)
    weak = int(sweep.supplies_mv[np.nonzero(~sweep.held[1])[0][-1] + 1])
    assert 150 < weak < 250
    assert sweep.held[1][sweep.index_of(weak):].all()
    assert not sweep.held[1][:sweep.index_of(weak)].any()
    assert sweep.held[0][sweep.index_of(weak - 60):].all()
    assert figures["leaksweep_held_v"] == weak / 1000
    above, _ = own_run(tmp_path, "leak", (weak + 10) / 1000, cell)
    assert isinstance(above, dict), above
    below, _ = own_run(tmp_path, "leak", (weak - 10) / 1000, cell)
    assert "leak_q1_pa = lost" in below


def test_the_leak_bench_fails_without_vret_under_the_own_engine(tmp_path):
    # A copy of the block with no blocks/stbyrail beside it.
    block = tmp_path / "blocks" / "cell6t"
    for part in ("cace", "xschem"):
        shutil.copytree(BLOCK / part, block / part)
    result, _ = own_run(tmp_path, "leak", 1.8, sheet=block / "cace" / "cell6t.yaml")
    assert isinstance(result, str) and "stbyrail/vret.spice" in result, result
