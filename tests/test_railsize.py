"""The rail's sizing: the ladder, header and tail arithmetic, params.tcl, and bad input to ligret rail."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import datasheet, engine, railsize

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "railsize"
LIGRET = Path(sys.executable).parent / "ligret"
PARAMS = Path("blocks/stbyrail/params.tcl")
# The nominal segment of 0.35 by 1000 um, and the reference the rail measured at tt.
SEGMENT_OHMS = railsize.SHEET_OHMS * 1000 / 0.35
REFERENCE_V = 0.1374


# LADDER
@pytest.mark.parametrize("current_a, upper, lower", [(8e-9, 50, 20), (6e-9, 64, 26), (5e-9, 74, 30)])
def test_the_total_follows_the_ladder_current(current_a, upper, lower):
    chosen = railsize.ladder(0.48, REFERENCE_V, SEGMENT_OHMS, current_a=current_a)
    assert (chosen.upper, chosen.lower) == (upper, lower)
    assert chosen.current_a == pytest.approx(0.48 / ((upper + lower) * SEGMENT_OHMS))
    # The least total the current allows, rounded up to even legs at the ratio.
    least = 0.48 / (current_a * SEGMENT_OHMS)
    assert least <= upper + lower < least + 8


@pytest.mark.parametrize("vret_mv", range(300, 641, 10))
def test_both_legs_are_even_and_the_rail_lands_within_5_mv(vret_mv):
    chosen = railsize.ladder(vret_mv / 1000, REFERENCE_V, SEGMENT_OHMS)
    assert chosen.upper % 2 == 0 and chosen.lower % 2 == 0 and chosen.upper >= 2
    assert chosen.upper + chosen.lower <= railsize.MOST_SEGMENTS
    assert abs(chosen.rail_v - vret_mv / 1000) <= railsize.RAIL_TOLERANCE_MV / 1000
    assert chosen.current_a <= railsize.LADDER_CURRENT_A


def test_a_ratio_just_within_the_bound_is_reachable_and_one_just_past_it_is_not():
    # With a ratio of 3 the legs come in steps of 8 segments, and the current
    # needs 127, so the ladder takes 96 over 32, just the bound of 128.
    segment_ohms = 0.4 / (railsize.LADDER_CURRENT_A * 127)
    chosen = railsize.ladder(0.4, 0.1, segment_ohms)
    assert (chosen.upper, chosen.lower) == (96, 32) and chosen.upper + chosen.lower == railsize.MOST_SEGMENTS
    with pytest.raises(railsize.BadInput, match="no ladder of at most 128 segments"):
        railsize.ladder(0.412, 0.1, segment_ohms)


def test_a_vret_at_the_reference_has_no_ladder():
    with pytest.raises(railsize.BadInput, match="at or below the reference"):
        railsize.ladder(0.1374, REFERENCE_V, SEGMENT_OHMS)


def test_at_the_least_vret_a_halved_upper_leg_lands_30_mv_under_the_floor():
    assert railsize.least_vret(0.48, 0.43, REFERENCE_V) == pytest.approx(REFERENCE_V + 2 * (0.05 + 0.03))
    vret = 2 * 0.43 - 0.06 - REFERENCE_V
    assert railsize.least_vret(vret, 0.43, REFERENCE_V) == pytest.approx(vret)
    # A halved upper leg puts the rail at the reference times 1 + ratio / 2.
    assert REFERENCE_V * (1 + (vret / REFERENCE_V - 1) / 2) == pytest.approx(0.43 - 0.03)


# HEADER
@pytest.mark.parametrize("load, count", [(0.0, 1), (1.0, 1), (1.001, 2), (2.0, 2), (2.001, 3), (15.52 / 12.96, 2)])
def test_a_load_just_over_one_fingers_current_needs_two(load, count):
    assert railsize.fingers(load * 12.96e-6, 12.96e-6) == count


def test_a_finger_that_carries_nothing_fails():
    with pytest.raises(railsize.SizingFailed):
        railsize.fingers(1e-6, 0.0)


# TAIL
@pytest.mark.parametrize("draws, width", [
    ({4: 30.0, 2: 20.0, 1: 10.0}, 2),
    ({4: 10.0, 2: 20.0, 1: 30.0}, 4),
    ({1: 30.0, 2: 20.0, 4: 26.0}, 2),
    ({4: 25.0, 2: 24.0, 1: 23.0}, 4),
    ({4: 27.0, 2: 26.0, 1: 25.1}, None),
])
def test_the_tail_is_the_widest_at_or_under_the_draw_target(draws, width):
    assert railsize.tail_width(draws, 25) == width


# PARAMS.TCL
def test_only_the_sized_values_change_and_every_other_byte_stays():
    text = ("# a comment that names set tail_w 9\r\nset seg_w 0.35\nset  upper_segments   64  \n"
            "set lower_segments 26\n\tset header_fingers 2\nset tail_w 2\nset new_key 7")
    sizes = {"upper_segments": "60", "lower_segments": "24", "header_fingers": "3", "tail_w": "4"}
    assert railsize.with_sizes(text, sizes) == (
        "# a comment that names set tail_w 9\r\nset seg_w 0.35\nset  upper_segments   60  \n"
        "set lower_segments 24\n\tset header_fingers 3\nset tail_w 4\nset new_key 7")


def test_the_committed_params_hold_every_sized_key():
    values = railsize.read_params(ROOT / PARAMS, PARAMS)
    assert railsize.with_sizes((ROOT / PARAMS).read_text(), {key: values[key] for key in railsize.SIZED}) == \
        (ROOT / PARAMS).read_text()


# ROWS
def test_the_rows_come_from_the_signoff_files_and_the_crossings_are_not_at_27_c():
    rows = {row.name: row for row in railsize.signoff_rows(ROOT)}
    assert {"rail_band", "standby_ratio", "rail_error", "rail_draw", "rail_band_crossings"} <= set(rows)
    assert railsize.applies(rows["rail_band"], 1.8, 27.0)
    assert not railsize.applies(rows["rail_band_crossings"], 1.8, 27.0)


def test_a_two_sided_3_sigma_row_judges_both_ends():
    row = datasheet.Row("offset", "rail.vrail_mv", "mV", 450.0, 510.0, 4, "3sigma")
    low, high, met = railsize.judge(row, [480.0, 482.0, 478.0, 480.0])
    assert low < 480 < high and met
    assert not railsize.judge(row, [480.0, 500.0, 460.0, 480.0])[2]


# BAD INPUT
def project_copy(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", project / "signoff")
    shutil.copytree(ROOT / "blocks" / "stbyrail", project / "blocks" / "stbyrail")
    cell = ROOT / railsize.CELL_NETLIST
    (project / railsize.CELL_NETLIST).parent.mkdir(parents=True)
    shutil.copy(cell, project / railsize.CELL_NETLIST)
    return project


def snapshot(project):
    runs = project / "runs"
    return (project / PARAMS).read_bytes(), sorted(runs.rglob("*")) if runs.exists() else []


@pytest.mark.parametrize("case, arguments, message", [
    (None, (), "blocks/stbyrail/vret.spice: not found"),
    ("vret_garbled.spice", (), "is not a number"),
    ("", ("--cells", "0"), "--cells 0: at least one cell"),
    ("", ("--cells", "-3"), "--cells -3: at least one cell"),
    ("", ("--drv", "x"), "--drv goes with --vret auto"),
    ("vret_below_reference.spice", (), "so a halved upper leg would not leave the band"),
    ("vret_past_the_ladder.spice", (), "no ladder of at most 128 segments"),
])
def test_bad_input_fails_in_one_line_and_leaves_params_tcl(tmp_path, case, arguments, message):
    project = project_copy(tmp_path)
    vret = project / "blocks" / "stbyrail" / "vret.spice"
    if case is None:
        vret.unlink()
    elif case:
        shutil.copy(CASES / case, vret)
    before = snapshot(project)
    result = subprocess.run([str(LIGRET), "rail", "stbyrail", "--engine", "own", "--jobs", "1", *arguments],
                            cwd=project, capture_output=True, text=True, timeout=300)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr and len(result.stderr.splitlines()) == 1, result.stderr
    assert snapshot(project) == before


def test_cells_and_engine_go_only_with_sizing(tmp_path):
    result = subprocess.run([str(LIGRET), "rail", "stbyrail", "--vret", "check", "--cells", "10"],
                            cwd=project_copy(tmp_path), capture_output=True, text=True, timeout=300)
    assert result.returncode == 2 and "go with sizing, without --vret" in result.stderr


def test_a_binding_row_that_no_run_judges_is_missed_and_a_stretch_row_never_is():
    def spec(**fields):
        return railsize.row_of({"figure": "rail.band_mv", "unit": "mV", "min": 0, **fields})

    rows = [spec(name="band"), spec(name="band_hot", at={"temp": [125]}), spec(name="band_hh", corners=["hh"]),
            spec(name="band_stretch", min=50, stretch=True), spec(name="band_mismatch", corners=["tt"], samples=3)]
    outcomes = [engine.Outcome(engine.Job(1, "tt", 1.8, 27.0, None, 1), {"band_mv": 40.0}),
                engine.Outcome(engine.Job(2, "ss", 1.8, 27.0, None, 1), {"band_mv": 30.0})]
    outcomes += [engine.Outcome(engine.Job(3 + sample, "tt", 1.8, 27.0, sample + 1, sample + 1), {"band_mv": value})
                 for sample, value in enumerate([20.0, 10.0, -1.0, -50.0])]
    entries, notes, verdicts, missed = railsize.judge_rows(rows, ("tt", "ss"), outcomes, ("band_mv",), 1.8, 27.0)
    assert [entry[0] for entry in entries] == ["band", "band_hh", "band_stretch (stretch)", "band_mismatch"]
    assert entries[0][2:] == ["40", "30", "met"]
    # The mismatch row takes its first 3 samples, of which the worst is -1 mV.
    assert entries[3][2:] == ["-1", "-", "unmet"]
    assert missed == ["band_hh", "band_mismatch"]
    assert any("band_hot: at 125 C, not run here" in note for note in notes)


def test_the_committed_block_gives_the_committed_ladder_and_header(tmp_path):
    project = project_copy(tmp_path)
    staged = railsize.stage(project, tmp_path / "staged", {})
    netlist = railsize.block_netlist(staged, tmp_path / "staged" / "netlist")
    cell = project / railsize.CELL_NETLIST
    measured = railsize.run_deck(tmp_path / "reference", "reference",
                                 railsize.reference_deck(netlist, cell, 1.8, 0.48, railsize.DEFAULT_CELLS), staged,
                                 ("reference_v", "rail_v", "cell_standby_a"))
    loaded = railsize.run_deck(tmp_path / "header", "header",
                               railsize.header_deck(railsize.finger_line(netlist), cell), staged,
                               ("finger_a", "cell_active_a"))
    values = railsize.read_params(project / PARAMS, PARAMS)
    segment_ohms = railsize.SHEET_OHMS * float(values["seg_l"]) / float(values["seg_w"])
    chosen = railsize.ladder(0.48, measured["reference_v"], segment_ohms)
    assert (str(chosen.upper), str(chosen.lower)) == (values["upper_segments"], values["lower_segments"])
    count = railsize.fingers(railsize.DEFAULT_CELLS * loaded["cell_active_a"], loaded["finger_a"])
    assert str(count) == values["header_fingers"]
