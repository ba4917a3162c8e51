"""The pattern bench's data, timing and stimulus, and the count of its post script."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ligret import pattern
from ligret.curves import CurveError
from ligret.post import pattern as post_pattern

ROOT = Path(__file__).resolve().parent.parent
VDD, VRET = 1.8, 0.48
PLAN = pattern.schedule()


# DATA
def test_the_words_are_the_specifications_pattern():
    assert [pattern.word(row, False) for row in range(16)] == [0x0000] + [0xAAAA, 0x5555] * 7 + [0xFFFF]
    assert [pattern.word(row, True) for row in range(16)] == [0xFFFF] + [0x5555, 0xAAAA] * 7 + [0x0000]


def test_the_schedule_reads_every_word_four_times_and_writes_it_twice():
    assert len(PLAN.writes) == 32 and len(PLAN.reads) == 64 and len(PLAN.standbys) == 2
    assert len(PLAN.reads) * pattern.COLUMNS == 1024
    for passage in (0, 1):
        for after in (False, True):
            rows = [read.row for read in PLAN.reads if read.passage == passage and read.after_standby == after]
            assert rows == list(range(16))
    # Each standby lies between the reads before and after it of its pass.
    for start, passage in PLAN.standbys:
        before = [read.strobe_ns for read in PLAN.reads if read.passage == passage and not read.after_standby]
        after = [read.strobe_ns for read in PLAN.reads if read.passage == passage and read.after_standby]
        assert max(before) < start and start + 2 * pattern.RAMP + pattern.STANDBY < min(after)


# STIMULUS
# A PWL reader of this test's own, with vdd and vret put in, checks the sources at
# the middle of each write and read pulse and in each standby.
def pwl_at(text, ns):
    words = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    times = [float(word) * 1e9 for word in words[0::2]]
    levels = [{"{vdd}": VDD, "{vstandby}": VRET}.get(word) if word.startswith("{") else float(word)
              for word in words[1::2]]
    assert times == sorted(times)
    return float(np.interp(ns, times, levels))


@pytest.fixture(scope="module")
def sources():
    return pattern.stimulus()


def test_each_write_drives_its_word_onto_the_bit_lines_under_its_word_line(sources):
    for start, passage, row in PLAN.writes:
        middle = start + pattern.WRITE_PULSE / 2
        value = pattern.word(row, passage == 1)
        assert pwl_at(sources["vdrive"], middle) == 1
        for other in range(16):
            assert pwl_at(sources[f"vwl{other}"], middle) == (VDD if other == row else 0), (row, other)
        for column in range(16):
            high = pattern.bit(value, column)
            assert pwl_at(sources[f"vbl{column}"], middle) == (VDD if high else 0)
            assert pwl_at(sources[f"vblb{column}"], middle) == (0 if high else VDD)


def test_each_read_releases_precharged_bit_lines_under_one_word_line(sources):
    for read in PLAN.reads:
        middle = read.strobe_ns - pattern.READ_PULSE / 2
        assert pwl_at(sources["vdrive"], middle) == 0
        assert pwl_at(sources["vvdd"], middle) == VDD
        for other in range(16):
            assert pwl_at(sources[f"vwl{other}"], middle) == (VDD if other == read.row else 0)
        # Precharge: the drivers stand at the supply from before the word line rises.
        for column in range(16):
            for line in ("vbl", "vblb"):
                assert pwl_at(sources[f"{line}{column}"], read.strobe_ns - pattern.READ_PULSE - 0.05) == VDD
        # The strobe is where the word line starts to fall. One edge later it is
        # down and the drive is back on.
        assert pwl_at(sources[f"vwl{read.row}"], read.strobe_ns) == pytest.approx(VDD)
        assert pwl_at(sources[f"vwl{read.row}"], read.strobe_ns + pattern.EDGE) == pytest.approx(0, abs=1e-6)
        assert pwl_at(sources["vdrive"], read.strobe_ns + pattern.EDGE) == pytest.approx(1)


def test_the_supply_and_bit_lines_sit_at_vret_through_each_standby(sources):
    for start, _ in PLAN.standbys:
        down = start + pattern.RAMP
        for ns in (down, down + pattern.STANDBY / 2, down + pattern.STANDBY):
            assert pwl_at(sources["vvdd"], ns) == pytest.approx(VRET)
            assert pwl_at(sources["vbl3"], ns) == pytest.approx(VRET)
            assert pwl_at(sources["vwl3"], ns) == 0
        # Half way down the 1 us ramp.
        assert pwl_at(sources["vvdd"], start + pattern.RAMP / 2) == pytest.approx((VDD + VRET) / 2)
        assert pwl_at(sources["vvdd"], start + 2 * pattern.RAMP + pattern.STANDBY) == pytest.approx(VDD)


def test_the_committed_testbench_is_the_generators():
    assert (ROOT / pattern.TESTBENCH).read_text() == pattern.testbench()


def test_the_deck_holds_the_nodesets_of_every_cell_and_includes_vret():
    deck = (ROOT / "blocks" / "array16x16" / "benches" / "pattern.sp").read_text()
    assert len(re.findall(r"^\.nodeset v\(xdut\.xr\d+c\d+\.q\)", deck, re.MULTILINE)) == 256
    assert ".include $ROOT/blocks/stbyrail/vret.spice\n.param vstandby={vret}" in deck
    assert not re.search(r"^\.param vret", deck, re.MULTILINE | re.IGNORECASE)
    # The cell's benches use the same gmin, and no stepping may drop the nodesets.
    assert re.search(r"^\.option gmin=1e-15$", deck, re.MULTILINE)
    assert re.search(r"^\.option itl1=1000 gminsteps=0 srcsteps=0$", deck, re.MULTILINE)
    assert re.search(r"^\.option gmin=1e-15", (ROOT / "blocks" / "cell6t" / "benches" / "drv.sp").read_text(), re.MULTILINE)


# COUNT
def transient(path, splits=None, common=1.8):
    """A pattern_tran.dat whose split at each strobe is the stored sense times
    0.5 V, or SPLITS[(read index, column)] in volts (positive for BL above BLB)."""
    splits = splits or {}
    times, rows = [0.0], []
    for read in PLAN.reads:
        times += [read.strobe_ns - 0.01, read.strobe_ns + 0.01]
    times.append(PLAN.stop_ns)
    columns = np.full((len(times), 32), common)
    for index, read in enumerate(PLAN.reads):
        for column in range(16):
            sense = 1 if pattern.bit(read.expected, column) else -1
            split = splits.get((index, column), sense * 0.5)
            for point in (1 + 2 * index, 2 + 2 * index):
                columns[point, 2 * column] = common + split / 2
                columns[point, 2 * column + 1] = common - split / 2
    names = ["time"] + [name for column in range(16) for name in (f"v(bl{column})", f"v(blb{column})")]
    rows = [" ".join(f"{value:.12e}" for value in [time * 1e-9, *columns[number]]) for number, time in enumerate(times)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def dc_point(path, passage, splits=None, vret=VRET):
    """A pattern_dcN.dat where each cell splits by VRET in the stored sense, or by SPLITS[cell]."""
    splits = splits or {}
    names, values = ["vret_v"], [vret]
    for row in range(16):
        for column in range(16):
            cell = f"xr{row}c{column}"
            sense = 1 if pattern.stored_bit(row, column, passage) else -1
            split = splits.get(cell, sense * vret)
            names += [f"q_{cell}", f"qb_{cell}"]
            values += [vret / 2 + split / 2, vret / 2 - split / 2]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.12e}" for value in values) + "\n")
    return path


def run_folder(tmp_path, read_splits=None, dc_splits=(None, None)):
    transient(tmp_path / "pattern_tran.dat", read_splits)
    for passage in (0, 1):
        dc_point(tmp_path / f"pattern_dc{passage}.dat", passage, dc_splits[passage])
    return tmp_path


def figures(folder):
    return dict(post_pattern(folder))


def test_a_clean_run_gives_no_errors_of_1024(tmp_path):
    assert figures(run_folder(tmp_path)) == {"bit_errors": 0, "bits_checked": 1024, "read_errors": 0,
                                             "dc_errors": 0, "cells_lost": 0, "cells_lost_read": 0,
                                             "read_split_min_mv": pytest.approx(500),
                                             "hold_split_min_mv": pytest.approx(480)}


# Read 0 is word 0 of pass 1 (0x0000), so every bit is a 0 and its BL falls.
# Read 1 is word 1 (0xAAAA): bit 1 is a 1.
@pytest.mark.parametrize("read, column, split, errors", [
    (1, 1, 0.1001, 0), (1, 1, 0.0999, 1), (0, 4, -0.1001, 0), (0, 4, -0.0999, 1),
    (1, 1, -0.5, 1), (0, 4, 0.5, 1), (1, 0, 0.5, 1),
])
def test_a_read_split_just_past_100_mv_and_a_wrong_sense(tmp_path, read, column, split, errors):
    found = figures(run_folder(tmp_path, {(read, column): split}))
    assert found["bit_errors"] == errors and found["bits_checked"] == 1024


def test_a_lost_word_read_after_standby_gives_16_errors(tmp_path):
    after = next(index for index, read in enumerate(PLAN.reads) if read.after_standby and read.row == 6)
    splits = {}
    for column in range(16):
        sense = 1 if pattern.bit(PLAN.reads[after].expected, column) else -1
        splits[(after, column)] = -sense * 0.5
    assert figures(run_folder(tmp_path, splits))["bit_errors"] == 16


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_the_least_read_split_is_the_smaller_of_two_in_either_order(tmp_path, first, second):
    # Word 15 of pass 1 holds 0xFFFF, so every bit reads BL above BLB.
    last = next(index for index, read in enumerate(PLAN.reads) if read.row == 15 and read.passage == 0)
    found = figures(run_folder(tmp_path, {(last, 2): first, (last, 7): second}))
    assert found["read_split_min_mv"] == pytest.approx(300)
    assert found["bit_errors"] == 0


@pytest.mark.parametrize("split, errors", [(VRET / 2 + 1e-4, 0), (VRET / 2 - 1e-4, 1), (-VRET, 1)])
def test_a_dc_split_just_past_half_of_vret_and_a_flipped_cell(tmp_path, split, errors):
    # xr0c0 holds 0 in pass 1, so its stored sense is QB above Q.
    found = figures(run_folder(tmp_path, dc_splits=({"xr0c0": -split}, None)))
    assert found["bit_errors"] == errors


def test_a_flipped_cell_at_each_dc_point_counts_once_at_each(tmp_path):
    found = figures(run_folder(tmp_path, dc_splits=({"xr15c3": -VRET}, {"xr15c3": VRET})))
    assert found["bit_errors"] == 2 and found["dc_errors"] == 2 and found["read_errors"] == 0
    assert found["cells_lost"] == 1 and found["cells_lost_read"] == 0


def test_a_cell_wrong_in_a_read_and_at_a_dc_point_is_one_lost_cell(tmp_path):
    # Read 1 is word 1 of pass 1, so its bit 1 lies in xr1c1; xr1c2 is another cell.
    found = figures(run_folder(tmp_path, {(1, 1): -0.5}, ({"xr1c1": 0.0}, {"xr1c2": 0.0})))
    assert (found["bit_errors"], found["read_errors"], found["dc_errors"], found["cells_lost"]) == (3, 1, 2, 2)
    assert found["cells_lost_read"] == 1


def test_one_cell_read_wrong_in_both_passes_is_one_lost_cell(tmp_path):
    reads = [index for index, read in enumerate(PLAN.reads) if read.row == 9 and read.after_standby]
    splits = {}
    for index in reads:
        sense = 1 if pattern.bit(PLAN.reads[index].expected, 4) else -1
        splits[(index, 4)] = -sense * 0.5
    found = figures(run_folder(tmp_path, splits))
    assert (found["read_errors"], found["cells_lost"], found["cells_lost_read"]) == (2, 1, 1)


@pytest.mark.parametrize("first, second", [(0.40, 0.35), (0.35, 0.40)])
def test_the_least_hold_split_is_the_smaller_of_two_passes_in_either_order(tmp_path, first, second):
    # xr15c0 holds 1 in pass 1 and 0 in pass 2.
    found = figures(run_folder(tmp_path, dc_splits=({"xr15c0": first}, {"xr15c0": -second})))
    assert found["hold_split_min_mv"] == pytest.approx(350)
    assert found["bit_errors"] == 0


def test_the_count_and_the_least_split_are_the_same_figures_on_the_command_line(tmp_path):
    folder = run_folder(tmp_path, {(1, 1): 0.05}, ({"xr2c2": 0.1}, None))
    result = subprocess.run([sys.executable, "-m", "ligret.post", "pattern", str(folder)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(
        {"bit_errors": 2, "bits_checked": 1024, "read_errors": 1, "dc_errors": 1, "cells_lost": 2, "cells_lost_read": 1,
         "read_split_min_mv": 50, "hold_split_min_mv": 100})
    assert "pass 1 word 1 bit 1 before standby: split 0.050 V" in result.stderr
    assert "pass 1 xr2c2 at Vret: split 0.100 V" in result.stderr


# MISSING AND GARBLED INPUT
def test_a_missing_wave_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "pattern_dc1.dat").unlink()
    with pytest.raises(CurveError, match="pattern_dc1.dat: not found"):
        post_pattern(tmp_path)


def test_a_missing_run_folder_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ligret.post", "pattern", str(tmp_path / "none")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "run folder not found" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "empty"),
    (lambda text: text.split("\n")[0] + "\n", "no values"),
    (lambda text: text.split("\n")[0] + "\n" + text.split("\n")[1].replace("e", "q", 3) + "\n",
     "not a line of numbers"),
    (lambda text: text.split("\n")[0] + "\n" + " ".join(text.split("\n")[1].split()[:-1]) + "\n", "values, 33 names"),
    (lambda text: text.split("\n")[0] + "\n" + text.split("\n")[1].replace(text.split("\n")[1].split()[5], "nan")
     + "\n", "not finite"),
    (lambda text: "\n".join(text.split("\n")[:40]) + "\n", "the transient spans"),
    (lambda text: text.replace("v(blb9)", "v(blc9)"), "no blb9"),
])
def test_a_garbled_transient_fails(tmp_path, garble, message):
    run_folder(tmp_path)
    path = tmp_path / "pattern_tran.dat"
    path.write_text(garble(path.read_text()))
    with pytest.raises(CurveError, match=re.escape(message)):
        post_pattern(tmp_path)


def test_a_transient_whose_time_falls_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "pattern_tran.dat"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError, match="time does not rise"):
        post_pattern(tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda names, values: (names, values + "\n" + values), "2 rows, one operating point expected"),
    (lambda names, values: (names.replace("vret_v", "vret_x"), values), "no Vret between 0 and 1.8 V"),
    (lambda names, values: (names, "0 " + values.split(" ", 1)[1]), "no Vret between 0 and 1.8 V"),
    (lambda names, values: (names.replace("qb_xr7c3", "qb_xr7c3x"), values), "no q_xr7c3 or qb_xr7c3"),
])
def test_a_garbled_dc_point_fails(tmp_path, garble, message):
    run_folder(tmp_path)
    path = tmp_path / "pattern_dc0.dat"
    names, values = path.read_text().splitlines()
    names, values = garble(names, values)
    path.write_text(names + "\n" + values + "\n")
    with pytest.raises(CurveError, match=re.escape(message)):
        post_pattern(tmp_path)


# ngspice falls back to a transient from the sources' values at time 0 when the
# op fails, which puts nodes near 1.8 V (sf sample 1 at -40 C and 1.62 V).
@pytest.mark.parametrize("high, low, fails", [
    (VRET + 0.049, 0.0, False), (VRET + 0.051, 0.0, True), (VRET, -0.049, False), (VRET, -0.051, True),
    (1.62, 0.0, True),
])
def test_a_dc_point_off_vret_fails(tmp_path, high, low, fails):
    run_folder(tmp_path)
    path = tmp_path / "pattern_dc1.dat"
    names, values = path.read_text().splitlines()
    values = values.split()
    # xr15c15 holds 0 in pass 2, so QB is the high node.
    values[names.split().index("qb_xr15c15")] = f"{high:.6f}"
    values[names.split().index("q_xr15c15")] = f"{low:.6f}"
    path.write_text(names + "\n" + " ".join(values) + "\n")
    if fails:
        with pytest.raises(CurveError, match="the DC point is not at Vret"):
            post_pattern(tmp_path)
    else:
        assert figures(tmp_path)["bit_errors"] == 0


def test_the_figures_alone_print_nothing(tmp_path, capsys):
    # CACE's script and the own engine call this in their own process, where a
    # line per wrong bit would flood the terminal.
    post_pattern(run_folder(tmp_path, {(1, 1): -0.5}))
    assert capsys.readouterr() == ("", "")
