"""The cell drawn by Magic from any sizes, its area and its DRC count."""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ligret import layout

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "blocks" / "cell6t" / "params.tcl"

# The bounding box reaches 0.25 um below the pitch: half the bit-line contact,
# its diffusion enclosure and the N implant around that.
BELOW_PITCH_UM = 0.085 + 0.040 + 0.125

# Grid points of ligret size at L = 0.30 um.
LONGEST = {"pd_w": 0.42, "pd_l": 0.30, "pg_w": 0.42, "pg_l": 0.75, "pu_w": 0.42, "pu_l": 1.50}
WIDEST = {"pd_w": 1.26, "pd_l": 0.30, "pg_w": 0.84, "pg_l": 0.30, "pu_w": 0.84, "pu_l": 0.30}


def committed_sizes():
    sizes = {}
    for line in PARAMS.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set":
            sizes[words[1]] = float(words[2])
    assert set(sizes) == set(layout.NAMES), sizes
    return sizes


def with_sizes(**changes):
    return {**committed_sizes(), **changes}


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return layout.draw(committed_sizes(), tmp_path_factory.mktemp("committed"))


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    root = tmp_path_factory.mktemp("corners")
    with ThreadPoolExecutor(2) as pool:
        longest, widest = pool.map(lambda item: layout.draw(item[1], root / item[0]),
                                   [("longest", LONGEST), ("widest", WIDEST)])
    return longest, widest


def test_committed_sizes_give_the_signed_off_area(committed):
    assert committed.drc_count == 0
    assert committed.drc_rules == ()
    assert committed.pitch_um == (3.34, 2.71)
    assert committed.area_um2 == pytest.approx(9.8864, abs=1e-6)
    assert committed.log.is_file()
    assert "cell6t: 0 DRC errors" in committed.log.read_text()


def test_corners_of_the_grid_are_clean_and_larger(committed, corners):
    for drawing in corners:
        assert drawing.drc_count == 0, drawing.drc_rules
        assert drawing.area_um2 > committed.area_um2 + 1.0


def test_parallel_draws_keep_their_own_folders(corners):
    longest, widest = corners
    assert longest.gds.parent.name == "longest" and widest.gds.parent.name == "widest"
    assert "set pu_l 1.500" in (longest.gds.parent / "params.tcl").read_text()
    assert longest.pitch_um != widest.pitch_um


def test_longest_corner_by_hand(corners):
    longest = corners[0]
    # The two 1.5 um pull-up gates, each with its clearance to the diffusion
    # column and to the shared supply contact, set the width.
    column = 0.315 + 0.70
    width = 2 * column + 2 * (0.075 + 1.50 + 0.055) + 0.17
    # The rows stack from the bit-line contact up to the top edge.
    rows = [0.085 + 0.055, LONGEST["pg_l"], 0.17 + 2 * 0.055, LONGEST["pd_l"], 0.075 + 0.04, 2 * 0.17,
            0.17 + 0.04, 0.13, 0.18, LONGEST["pu_w"], 0.315]
    height = sum(rows)
    assert longest.pitch_um == (pytest.approx(width), pytest.approx(height))
    assert longest.area_um2 == pytest.approx(width * (height + BELOW_PITCH_UM), abs=1e-6)
    assert longest.area_um2 == pytest.approx(18.7278, abs=1e-6)


def test_area_grows_with_the_pull_down(tmp_path, committed):
    narrow = layout.draw(with_sizes(pd_w=0.70), tmp_path / "narrow")
    wide = layout.draw(with_sizes(pd_w=1.26), tmp_path / "wide")
    areas = [narrow.area_um2, committed.area_um2, wide.area_um2]
    assert areas == sorted(areas) and len(set(areas)) == 3
    assert narrow.pitch_um[0] < committed.pitch_um[0] < wide.pitch_um[0]
    assert (narrow.drc_count, wide.drc_count) == (0, 0)


def test_area_is_the_box_of_every_shape(committed):
    low_x, low_y, high_x, high_y = committed.box_um
    assert (low_x, high_x, high_y) == pytest.approx((0.0, 3.34, 2.71))
    assert low_y == pytest.approx(-BELOW_PITCH_UM)


def test_cut_gds_fails(tmp_path, committed):
    cut = tmp_path / "cut.gds"
    cut.write_bytes(committed.gds.read_bytes()[:3000])
    with pytest.raises(layout.LayoutError, match="ends before its library does"):
        layout.gds_box(cut)


def test_size_off_the_grid_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="pg_l = 0.302 um is off the 5 nm grid"):
        layout.draw(with_sizes(pg_l=0.302), tmp_path)
    assert not (tmp_path / "params.tcl").exists()


def test_missing_size_fails(tmp_path):
    sizes = committed_sizes()
    del sizes["pu_w"]
    with pytest.raises(layout.LayoutError, match="no pu_w"):
        layout.draw(sizes, tmp_path)


def test_missing_params_file_fails(tmp_path):
    rcfile = layout.magicrc()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(layout.SCRIPT)],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "CELL6T_PARAMS": str(tmp_path / "none.tcl")})
    assert "couldn't read file" in result.stdout + result.stderr
    assert "DRC errors" not in result.stdout
    assert not (tmp_path / "cell6t.gds").exists()


def test_script_error_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="wider than a pull-down"):
        layout.draw(with_sizes(pg_w=0.90), tmp_path)


def test_output_without_its_lines_fails(tmp_path):
    script = tmp_path / "silent.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="no pitch line"):
        layout.draw(committed_sizes(), tmp_path / "work", script=script)
    script.write_text('puts "cell6t: pitch 1 um x 1 um"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="no DRC count line"):
        layout.draw(committed_sizes(), tmp_path / "work", script=script)
    script.write_text('puts "cell6t: pitch 1 um x 1 um"\nputs "cell6t: 0 DRC errors"\nquit -noprompt\n')
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.draw(committed_sizes(), tmp_path / "work", script=script)


def test_magic_exit_status_fails(tmp_path):
    script = tmp_path / "exit.tcl"
    script.write_text('puts "cell6t: pitch 1 um x 1 um"\nputs "cell6t: 0 DRC errors"\nexit 3\n')
    with pytest.raises(layout.LayoutError, match="Magic exited 3"):
        layout.draw(committed_sizes(), tmp_path / "work", script=script)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="magic is not on PATH"):
        layout.draw(committed_sizes(), tmp_path / "work")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(layout.LayoutError, match="no Magic start-up file"):
        layout.draw(committed_sizes(), tmp_path / "work")
