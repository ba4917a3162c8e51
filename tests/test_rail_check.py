"""The rail's part of `ligret rail stbyrail --vret check`, and the draw that `ligret ecc` takes from it."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import ecc, engine, pool, rail
from test_cli import project_copy, runs_snapshot

ROOT = Path(__file__).resolve().parent.parent
LIGRET = Path(sys.executable).parent / "ligret"
CASES = ROOT / "tests" / "cases" / "rail_run"
FIGURES = ("band_mv", "error_mv", "standby_ratio", "draw_na", "entry_ms", "return_us", "vrail_mv", "bank_standby_na",
           "bank_active_na")
RAIL_RUN = "rail-stbyrail-vret-check-seed1"
DRV_RUN = "drv-cell6t-tt@27-schematic-own-mc5-seed1"


def ligret(project, *arguments):
    return subprocess.run([str(LIGRET), *arguments], cwd=project, capture_output=True, text=True, timeout=600)


def job(index, corner, sample=None):
    return engine.Job(index, corner, 1.8, 27.0, sample, sample or 1)


def outcome(index, corner, sample=None, **figures):
    return engine.Outcome(job(index, corner, sample), figures=figures)


def samples_around(centre, sigma):
    """Three samples whose sample standard deviation is SIGMA."""
    return (centre - sigma, centre, centre + sigma)


def figures_of(errors, draws, vrail):
    """The rail's figures from errors and draws by corner and vrail_mv by sample at tt."""
    outcomes = [outcome(number, corner, error_mv=error, draw_na=draws[corner])
                for number, (corner, error) in enumerate(errors.items(), start=1)]
    outcomes += [outcome(len(errors) + number, "tt", number, vrail_mv=value)
                 for number, value in enumerate(vrail, start=1)]
    found, wrong = rail.rail_figures(outcomes, tuple(errors), "tt", len(vrail))
    assert wrong == []
    return found


# THE ARITHMETIC
@pytest.mark.parametrize("total, fails", [(30.01, True), (29.99, False)])
def test_the_error_and_offset_fail_just_past_the_allowance(total, fails):
    # An error of 10 mV and a 3-sigma offset of TOTAL - 10 mV.
    found = figures_of({"tt": 10.0}, {"tt": 17.0}, samples_around(480, (total - 10) / 3))
    assert found.sum_mv == pytest.approx(total, abs=1e-9)
    wrong = rail.judge_rail(430, 480, found, 65536)
    assert any("over the 30 mV rail-error allowance" in line for line in wrong) == fails, wrong
    assert (wrong != []) == fails


@pytest.mark.parametrize("total, fails", [(20.01, True), (19.99, False)])
def test_vret_fails_just_below_the_floor_plus_the_rail_and_the_noise_margin(total, fails):
    # Floor 440 mV and Vret 480 mV leave 20 mV for the rail, inside the allowance.
    found = figures_of({"tt": 5.0}, {"tt": 17.0}, samples_around(480, (total - 5) / 3))
    wrong = rail.judge_rail(440, 480, found, 65536)
    assert wrong == (["Vret 480 mV lies below the floor 440 mV plus the rail's 20.01 mV and the 20 mV noise margin "
                      "(480.01 mV)"] if fails else [])


@pytest.mark.parametrize("errors, worst", [
    ({"tt": 5.0, "ss": 12.5, "ff": 3.0}, ("ss", 12.5)),
    ({"tt": 12.5, "ss": 5.0, "ff": 3.0}, ("tt", 12.5)),
    ({"tt": 3.0, "ss": 5.0, "ff": 12.5}, ("ff", 12.5)),
])
@pytest.mark.parametrize("reverse", [False, True], ids=["in-order", "reversed"])
def test_the_worst_error_is_the_largest_over_the_corners_in_any_order(errors, worst, reverse):
    outcomes = [outcome(number, corner, error_mv=error, draw_na=10.0 + number)
                for number, (corner, error) in enumerate(errors.items(), start=1)]
    outcomes += [outcome(10 + number, "tt", number, vrail_mv=value)
                 for number, value in enumerate(samples_around(480, 1), start=1)]
    if reverse:
        outcomes.reverse()
    found, wrong = rail.rail_figures(outcomes, ("tt", "ss", "ff"), "tt", 3)
    assert wrong == []
    assert found.error == worst
    assert found.draw == ("ff", 13.0)
    assert found.sum_mv == pytest.approx(12.5 + 3.0)


@pytest.mark.parametrize("excess, fails", [(0.01, True), (-0.01, False)])
def test_a_draw_just_over_the_budget_fails(excess, fails):
    budget = 1.5e-12 * 65536 * 1e9
    assert rail.draw_budget_na(65536) == pytest.approx(budget, rel=1e-12)
    found = figures_of({"tt": 5.0, "ss": 6.0}, {"tt": 17.0, "ss": budget + excess}, samples_around(480, 1))
    wrong = rail.judge_rail(430, 480, found, 65536)
    assert wrong == ([f"the rail's worst draw {budget + excess:.2f} nA at ss exceeds the rail-draw budget of 98.30 nA "
                      "(1.5 pA per cell for 65536 cells)"] if fails else [])


# MISSING AND GARBLED FIGURES
def good_outcomes(corners=("tt", "ss"), samples=3):
    outcomes = [outcome(number, corner, error_mv=4.0, draw_na=17.0) for number, corner in enumerate(corners, start=1)]
    return outcomes + [outcome(len(corners) + number, "tt", number, vrail_mv=479.0 + number)
                       for number in range(1, samples + 1)]


def without(outcomes, index, name):
    del outcomes[index].figures[name]
    return outcomes


def with_value(outcomes, index, name, value):
    outcomes[index].figures[name] = value
    return outcomes


def failed(outcomes, index):
    outcomes[index].error = "ngspice exited with 1"
    return outcomes


@pytest.mark.parametrize("change, message", [
    (lambda found: without(found, 1, "error_mv"), "ss 27 C 1.8 V nominal: no error_mv"),
    (lambda found: without(found, 0, "draw_na"), "tt 27 C 1.8 V nominal: no draw_na"),
    (lambda found: without(found, 3, "vrail_mv"), "sample 2 (seed 2): no vrail_mv"),
    (lambda found: with_value(found, 0, "error_mv", "4.0a"), "error_mv '4.0a' is not a finite number"),
    (lambda found: with_value(found, 1, "draw_na", float("nan")), "draw_na nan is not a finite number"),
    (lambda found: with_value(found, 4, "vrail_mv", float("inf")), "vrail_mv inf is not a finite number"),
    (lambda found: with_value(found, 2, "vrail_mv", True), "vrail_mv True is not a finite number"),
    (lambda found: failed(found, 1), "ss 27 C 1.8 V nominal: ngspice exited with 1"),
    (lambda found: failed(found, 3), "sample 2 (seed 2): ngspice exited with 1"),
    (lambda found: found[1:], "0 runs without mismatch at tt"),
    (lambda found: found[:-1], "2 mismatch runs, where the check needs samples 1 to 3 at tt"),
    (lambda found: [item if item.job.sample is None else outcome(item.job.index, "tt", item.job.sample, vrail_mv=480.0)
                    for item in found], "so the mismatch does not act"),
], ids=["missing-error", "missing-draw", "missing-vrail", "garbled-error", "nan-draw", "infinite-vrail",
        "boolean-vrail", "failed-corner", "failed-sample", "missing-corner", "missing-sample", "no-mismatch"])
def test_a_missing_or_garbled_rail_figure_fails(change, message):
    found, wrong = rail.rail_figures(change(good_outcomes()), ("tt", "ss"), "tt", 3)
    assert any(message in line for line in wrong), wrong


def fake_pool(monkeypatch, change=None):
    """Let the rail bench's runs give good figures, with CHANGE(job, figures) applied, without ngspice."""

    def run(bench_engine, jobs, folder, workers, progress):
        outcomes = []
        for item in jobs:
            figures = dict.fromkeys(FIGURES, 1.0)
            figures.update(error_mv=4.0 if item.corner == "tt" else 6.0, draw_na=17.0 + item.index,
                           vrail_mv=480.0 + (item.sample or 0) % 3)
            if change:
                change(item, figures)
            outcomes.append(engine.Outcome(item, figures=figures))
        return outcomes

    monkeypatch.setattr(pool, "run", run)


def committed():
    return rail.VretFile(rail.read_vret(ROOT / rail.VRET_FILE).run, "unused", 430, 480)


def test_the_rail_part_runs_the_corners_and_the_samples_of_the_mismatch_row(tmp_path, monkeypatch):
    project = project_copy(tmp_path)
    fake_pool(monkeypatch)
    lines = []
    found, wrong = rail.check_rail(project, committed(), 65536, 2, lines.append)
    assert wrong == []
    assert rail.offset_sampling(project) == ("tt", 20)
    assert list(found.errors_mv) == ["tt", "ss", "ff", "sf", "fs"] and len(found.vrail_mv) == 20
    report = json.loads((project / "runs" / RAIL_RUN / "results.json").read_text())
    assert [result["sample"] for result in report["results"]] == [None] * 5 + list(range(1, 21))
    assert [result["ngspice_seed"] for result in report["results"][5:]] == list(range(1, 21))
    assert (report["worst_error_mv"], report["worst_error_corner"]) == (6.0, "ss")
    assert (report["worst_draw_na"], report["worst_draw_corner"]) == (22.0, "fs")
    assert "worst error plus 3-sigma offset: 8.48 mV against the 30 mV rail-error allowance" in lines


@pytest.mark.parametrize("change, message", [
    (lambda item, figures: figures.pop("error_mv") if item.corner == "sf" else None, "sf 27 C 1.8 V nominal: no error_mv"),
    (lambda item, figures: figures.update(vrail_mv="oops") if item.sample == 7 else None,
     "sample 7 (seed 7): vrail_mv 'oops' is not a finite number"),
], ids=["missing", "garbled"])
def test_the_check_fails_on_a_missing_or_garbled_rail_figure(tmp_path, monkeypatch, change, message):
    project = project_copy(tmp_path)
    fake_pool(monkeypatch, change)
    found, wrong = rail.check_rail(project, committed(), 65536, 2, lambda line: None)
    assert any(message in line for line in wrong), wrong
    report = json.loads((project / "runs" / RAIL_RUN / "results.json").read_text())
    assert report["wrong"] == wrong and "sum_mv" not in report and "worst_draw_na" not in report


@pytest.mark.parametrize("text, message", [
    ("", "0 rows named rail_offset"),
    ('[[spec]]\nname = "rail_offset"\nfigure = "rail.vrail_mv"\nstatistic = "3sigma"\ncorners = ["tt"]\n'
     'samples = 1\n', "is not the 3sigma of rail.vrail_mv over 2 or more samples at one corner"),
    ('[[spec]]\nname = "rail_offset"\nfigure = "rail.band_mv"\nstatistic = "3sigma"\ncorners = ["tt"]\n'
     'samples = 20\n', "is not the 3sigma"),
    ("[[spec]\n", "unreadable"),
])
def test_a_missing_or_garbled_mismatch_row_fails(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / rail.SIGNOFF_FILE).write_text(text)
    with pytest.raises(rail.BadInput, match=message):
        rail.offset_sampling(tmp_path)


# HAND CALCULATIONS ON A REAL RUN
@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    """The rail part on ngspice at tt, without and with three mismatch samples."""
    project = project_copy(tmp_path_factory.mktemp("rail"))
    extracted = ROOT / "build" / "cell6t" / "cell6t.ext.spice"
    (project / "build" / "cell6t").mkdir(parents=True)
    shutil.copy(extracted, project / "build" / "cell6t")
    lines = []
    found, wrong = rail.check_rail(project, committed(), 65536, 2, lines.append, corners=("tt",), sampling=("tt", 3))
    report = json.loads((project / "runs" / RAIL_RUN / "results.json").read_text())
    return found, lines, report


def test_the_standby_ratio_is_the_runs_own_currents(real_run):
    found, lines, report = real_run
    assert report["failed"] == 0 and len(report["results"]) == 4
    for result in report["results"]:
        figures = result["figures"]
        by_hand = (figures["draw_na"] + figures["bank_standby_na"]) / figures["bank_active_na"]
        assert figures["standby_ratio"] == pytest.approx(by_hand, rel=0.005), result


def test_the_three_sigma_is_the_samples_own(real_run):
    found, lines, report = real_run
    values = [result["figures"]["vrail_mv"] for result in report["results"] if result["sample"] is not None]
    mean = sum(values) / len(values)
    by_hand = 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    assert report["vrail_mv"] == values
    assert report["offset_3sigma_mv"] == pytest.approx(by_hand, rel=1e-12)
    assert f"3-sigma offset: {by_hand:.2f} mV at tt" in lines
    assert report["sum_mv"] == pytest.approx(report["errors_mv"]["tt"] + by_hand, rel=1e-12)


# THE DRAW OF LIGRET ECC
def rail_run(project, change=None):
    """A rail run of the check in PROJECT, from the case's, with CHANGE(report) applied."""
    report = json.loads((CASES / "results.json").read_text())
    if change:
        change(report)
    folder = project / "runs" / RAIL_RUN
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(report))
    return folder


def set_draw(report, corner, value):
    next(result for result in report["results"] if result["corner"] == corner and result["sample"] is None)[
        "figures"]["draw_na"] = value


def test_without_a_rail_run_ecc_takes_the_budget(tmp_path):
    draw, words, run = ecc.rail_draw(tmp_path)
    assert (draw, run) == (1.5e-12, None)
    assert words == f"the rail-draw budget of 1.5 pA per cell, since no rail run runs/{RAIL_RUN}/ measured the draw"


def test_with_a_rail_run_ecc_takes_its_worst_draw_over_the_corners(tmp_path):
    # Sample 2 at tt draws more than any corner, and is not a corner.
    rail_run(tmp_path)
    draw, words, run = ecc.rail_draw(tmp_path)
    assert draw == pytest.approx(18.7717e-9 / 65536, rel=1e-12) and run == RAIL_RUN
    assert words == (f"the rail's measured draw of 0.286 pA per cell (18.77 nA at fs in runs/{RAIL_RUN}/ over the "
                     "default bank of 65536 cells)")


@pytest.mark.parametrize("change, message", [
    (lambda report: set_draw(report, "ss", 98.4), "is 1.501 pA per cell, above the rail-draw budget of 1.5 pA per cell"),
    (lambda report: set_draw(report, "ss", "x"), "draw_na 'x' at ss is not a finite number"),
    (lambda report: report["results"][1].update(error="ngspice exited with 1"),
     "the run at ss failed: ngspice exited with 1"),
    (lambda report: report["results"][4]["figures"].clear(), "KeyError: 'draw_na'"),
    (lambda report: report.update(corners=[]), "no corners or no runs"),
], ids=["over-the-budget", "garbled", "failed", "missing", "empty"])
def test_ecc_fails_in_one_line_on_a_draw_over_the_budget_or_a_garbled_rail_run(tmp_path, change, message):
    from test_ecc_command import drv_run

    project = project_copy(tmp_path)
    drv_run(project)
    rail_run(project, change)
    before = runs_snapshot(project)
    result = ligret(project, "ecc", "cell6t", "--drv", DRV_RUN)
    assert result.returncode == 2 and message in result.stderr and len(result.stderr.splitlines()) == 1, result.stderr
    assert runs_snapshot(project) == before


def test_a_measured_draw_just_under_the_budget_is_taken(tmp_path):
    rail_run(tmp_path, lambda report: set_draw(report, "ss", 98.3))
    draw, words, run = ecc.rail_draw(tmp_path)
    assert draw == pytest.approx(98.3e-9 / 65536, rel=1e-12) and draw < ecc.RAIL_DRAW_BUDGET_A and run == RAIL_RUN
