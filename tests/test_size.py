import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import size
from test_cli import project_copy

ROOT = Path(__file__).resolve().parent.parent
LIGRET = Path(sys.executable).parent / "ligret"


def ligret(*arguments, cwd=ROOT):
    return subprocess.run([str(LIGRET), *arguments], cwd=cwd, capture_output=True, text=True, timeout=1800)


# RANGES
@pytest.mark.parametrize("text, values", [
    ("1.5:2.5:0.5", [1.5, 2.0, 2.5]),
    ("0.42:1.26:0.42", [0.42, 0.84, 1.26]),
    ("1.5:2.0", [1.5, 1.75, 2.0]),
    ("2.0:2.0", [2.0]),
    ("1.5:2.0:0.3", [1.5, 1.8]),
])
def test_a_range_gives_its_values(text, values):
    assert size.parse_range(text, "--ratio") == pytest.approx(values)


@pytest.mark.parametrize("text, message", [
    ("2.0:1.5", "reversed"),
    ("0.42-1.26", "give LO:HI"),
    ("1.5:2.0:0", "step must be above 0"),
    ("1.5:2.0:-0.5", "step must be above 0"),
    ("1.5:x", "in numbers"),
    ("1:2:3:4", "give LO:HI"),
    ("1.5:nan", "finite"),
    ("0.1:100:0.1", "at most 200 run"),
])
def test_a_bad_range_fails(text, message):
    with pytest.raises(size.BadInput, match=message):
        size.parse_range(text, "--ratio")


def test_defaults_give_at_least_3_by_3_by_2_points_with_the_present_cell():
    points = size.grid(size.parse_range(size.DEFAULT_RATIO, "--ratio"), size.parse_range(size.DEFAULT_WPD, "--wpd"),
                       size.parse_range(size.DEFAULT_PULL_UP, "--pu"), size.CELL_LENGTH_UM)
    assert len(points) >= 18
    assert size.current_point(ROOT, "cell6t", points) is not None


# SIZING RULE (R8)
def test_the_present_cell_is_ratio_2_at_wpd_0_84_and_pull_up_1():
    assert size.sizes(2.0, 0.84, 1.0, 0.30) == {"pd_w": 0.84, "pd_l": 0.30, "pg_w": 0.42, "pg_l": 0.30,
                                                "pu_w": 0.42, "pu_l": 0.30}


def test_a_narrow_pull_down_lengthens_the_access_device():
    # wpd 0.42 at ratio 2.0 asks for an access device 0.21 um wide, which has no model bin.
    got = size.sizes(2.0, 0.42, 1.0, 0.30)
    assert (got["pg_w"], got["pg_l"]) == (0.42, 0.60)
    assert (got["pd_w"] / got["pd_l"]) / (got["pg_w"] / got["pg_l"]) == pytest.approx(2.0)
    assert (got["pu_w"], got["pu_l"]) == (0.42, 0.60)


def test_just_under_the_narrowest_width_lengthens_and_just_at_it_does_not():
    at = size.sizes(2.0, 0.84, 1.0, 0.30)
    assert (at["pg_w"], at["pg_l"]) == (0.42, 0.30)
    under = size.sizes(2.0, 0.83, 1.0, 0.30)
    # 0.83 / 2 = 0.415 um; W/L 1.3833 at 0.42 um wide is 0.3036 um long, 0.305 on the grid.
    assert (under["pg_w"], under["pg_l"]) == (0.42, 0.305)


def test_a_weak_pull_up_lengthens_and_a_strong_one_widens():
    weak = size.sizes(2.0, 0.84, 0.5, 0.30)
    assert (weak["pu_w"], weak["pu_l"]) == (0.42, 0.60)
    strong = size.sizes(1.5, 1.26, 1.0, 0.30)
    # access 0.84 um at 0.30 um, W/L 2.8, so the pull-up is 0.84 um at 0.30 um.
    assert (strong["pg_w"], strong["pg_l"]) == (0.84, 0.30)
    assert (strong["pu_w"], strong["pu_l"]) == (0.84, 0.30)


def test_every_device_of_the_default_grid_is_at_least_0_42_um_on_the_grid():
    points = size.grid([1.5, 2.0, 2.5], [0.42, 0.84, 1.26], [0.5, 1.0], 0.30)
    for point in points:
        for name, value in point.sizes.items():
            assert value >= (0.42 if name.endswith("_w") else 0.15), (point, name)
            assert abs(round(value / 0.005) * 0.005 - value) < 1e-9
        assert point.drawn_ratio == pytest.approx(point.ratio, rel=0.02)
        assert point.drawn_pull_up == pytest.approx(point.pull_up, rel=0.02)


@pytest.mark.parametrize("arguments, message", [
    (([1.5], [0.40], [1.0], 0.30), "0.4 um is under the 0.42 um"),
    (([1.5], [0.42], [1.0], 0.10), "--length 0.1"),
    (([1.5], [0.423], [1.0], 0.30), "off the 5 nm grid"),
    (([0.0], [0.42], [1.0], 0.30), "--ratio: ratios must be above 0"),
])
def test_a_grid_outside_the_rules_fails(arguments, message):
    with pytest.raises(size.BadInput, match=message):
        size.grid(*arguments)


def test_the_schematic_takes_the_point_sizes():
    text = (ROOT / "blocks" / "cell6t" / "xschem" / "cell6t.sch").read_text()
    sized = size.sizes(2.5, 0.42, 0.5, 0.30)
    changed = size.schematic_with(text, sized)
    assert changed.count("W=0.42\nL=0.75\n") == 2
    assert changed.count("W=0.42\nL=1.5\n") == 2
    assert changed.count("W=0.42\nL=0.3\n") == 2
    with pytest.raises(Exception, match="holds 5 sized devices"):
        size.schematic_with(text.replace("{name=PU1\n", "{name=XU1\n"), sized)


# BAD INPUT
@pytest.mark.parametrize("arguments, message", [
    (("size", "cell6t", "--ratio", "2.0:1.5"), "reversed"),
    (("size", "cell6t", "--wpd", "0.40:1.26"), "under the 0.42 um"),
    (("size", "cell6t", "--wpd", "0.42-1.26"), "give LO:HI"),
    (("size", "nocell"), "unknown block nocell"),
    (("size", "cell6t", "--ratio", "1.5:2.0:0"), "step must be above 0"),
    (("size", "cell6t", "--corner", "nokit"), "unknown corner nokit"),
])
def test_bad_input_gives_one_line_and_touches_no_run(tmp_path, arguments, message):
    project = project_copy(tmp_path)
    sentinel = project / "runs" / "size-earlier" / "results.csv"
    sentinel.parent.mkdir(parents=True)
    sentinel.write_text("engine: own (an earlier run)\n")
    result = ligret(*arguments, cwd=project)
    assert result.returncode == 2 and result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], result.stderr
    assert sorted(path.name for path in (project / "runs").iterdir()) == ["size-earlier"]
    assert sentinel.read_text() == "engine: own (an earlier run)\n"


# A TWO-POINT SWEEP
@pytest.fixture(scope="module")
def two_points(tmp_path_factory):
    project = project_copy(tmp_path_factory.mktemp("size"))
    result = ligret("size", "cell6t", "--ratio", "2.0:2.0", "--wpd", "0.84:0.84", "--pu", "0.5:1.0:0.5",
                    "--corner", "tt", "--jobs", "2", cwd=project)
    return project, result


def test_a_two_point_sweep_reports_both_points_and_marks_the_present_cell(two_points):
    import csv
    import json
    from ligret import engine
    project, result = two_points
    assert result.returncode == 0, result.stdout + result.stderr
    version, reason = engine.cace_status()
    expected = f"engine: cace {version}" if version else f"engine: own (cace not importable: {reason})"
    assert result.stdout.splitlines()[0] == expected
    report = project / "runs" / ("size-cell6t-r2-2x1-w0.84-0.84x1-p0.5-1x2-l0.3-tt-" + ("cace" if version else "own"))
    assert sorted(path.name for path in report.iterdir()) == [
        "map.png", "point-1.png", "point-2.png", "report.txt", "results.csv", "results.json"]
    rows = list(csv.DictReader((report / "results.csv").open().readlines()[1:]))
    assert [(row["point"], row["corner"], row["feasible"]) for row in rows] == [("1", "tt", "yes"), ("2", "tt", "yes")]
    assert all(row["error"] == "" for row in rows)
    # The present cell: the read SNM of the snm bench at tt, 0.377 V, and 9.8864 um2.
    present = rows[1]
    assert (present["pu_w_um"], present["pu_l_um"]) == ("0.42", "0.3")
    assert float(present["read_snm_v [V]"]) == pytest.approx(0.377, abs=1e-3)
    assert float(present["area_um2"]) == pytest.approx(9.8864, abs=1e-4)
    # The weaker pull-up is 0.6 um long, so it leaks less and writes more easily.
    weak = rows[0]
    assert weak["pu_l_um"] == "0.6"
    assert float(weak["leak_pa [pA]"]) < float(present["leak_pa [pA]"])
    assert float(weak["write_margin_v [V]"]) > float(present["write_margin_v [V]"])
    for name in ("svnm_v [V]", "sinm_ua [uA]", "wtv_v [V]", "wti_ua [uA]", "hold_snm_v [V]"):
        assert float(present[name]) > 0
    data = json.loads((report / "results.json").read_text())
    assert data["current_point"] == 2
    assert data["points"][1]["corners"]["tt"]["figures"]["read_snm_v"]["unit"] == "V"
    table = result.stdout.split("* marks the present sizes.")[1]
    assert re.search(r"^  \*\s+2\s+2\s+0\.84\s+1\s+0\.377 V", table, re.MULTILINE), table


def test_a_point_over_the_area_row_is_infeasible_and_the_others_run(tmp_path):
    project = project_copy(tmp_path)
    # At wpd 0.42 the access device lengthens and the cell grows past 12 um2 (12.0048 and 13.5828 um2).
    result = ligret("size", "cell6t", "--ratio", "2.0:2.5:0.5", "--wpd", "0.42:0.84:0.42", "--pu", "1.0:1.0",
                    "--corner", "tt", "--engine", "own", "--jobs", "2", cwd=project)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "point 1 (ratio 2, wpd 0.42 um, pull-up 1): infeasible, area 12.0048 um2, at most 12 um2" in result.stdout
    assert "point 3 (ratio 2.5, wpd 0.42 um, pull-up 1): infeasible, area 13.5828 um2, at most 12 um2" in result.stdout
    assert "points: 4, infeasible: 2, meeting every cell row: 2, failed runs: 0" in result.stdout
    only_big = ligret("size", "cell6t", "--ratio", "2.5:2.5", "--wpd", "0.42:0.42", "--pu", "0.5:1.0:0.5",
                      "--corner", "tt", "--engine", "own", "--jobs", "2", cwd=project)
    assert only_big.returncode == 2 and only_big.stdout == ""
    assert "no feasible point in the grid" in only_big.stderr and "area 18.7278 um2, at most 12 um2" in only_big.stderr
    assert len(only_big.stderr.strip().splitlines()) == 1


def test_a_device_without_a_model_bin_makes_the_point_infeasible(tmp_path):
    present = size.sizes(2.0, 0.84, 1.0, 0.30)
    assert size.model_bins(size.Point(1, 2.0, 0.84, 1.0, 0.30, present), tmp_path / "present") is None
    # An access device 0.21 um wide is what the plan's first width rule asked for (R8).
    narrow = {**present, "pg_w": 0.21}
    reason = size.model_bins(size.Point(2, 2.0, 0.84, 1.0, 0.30, narrow), tmp_path / "narrow")
    assert reason == "no model bin for pg W=0.21 L=0.3 um"


def test_a_layout_script_that_stops_fails_the_sweep_and_names_the_point(tmp_path):
    project = project_copy(tmp_path)
    script = project / "blocks" / "cell6t" / "layout" / "cell6t.tcl"
    script.write_text('error "a planted stop of this test"\n' + script.read_text())
    result = ligret("size", "cell6t", "--ratio", "2.0:2.0", "--wpd", "0.84:0.84", "--pu", "1.0:1.0",
                    "--corner", "tt", "--engine", "own", cwd=project)
    assert result.returncode == 1
    assert "ligret size: failed: point 1 (ratio 2, wpd 0.84 um, pull-up 1): LayoutError" in result.stderr
    assert not (project / "runs").exists()
