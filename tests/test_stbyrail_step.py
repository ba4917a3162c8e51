"""The rail's step bench at tt, 27 C and fs, 125 C through both engines, against a run with half the step and without Vret's file."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ligret import datasheet, engine
from test_cli import cace_or_fail
from test_stbyrail_bench import project_copy

ROOT = Path(__file__).resolve().parent.parent
SHEET = datasheet.parse(ROOT / "blocks" / "stbyrail" / "cace" / "stbyrail.yaml", "stbyrail")
DECK = ROOT / "blocks" / "stbyrail" / "benches" / "step.sp"
JOB = engine.Job(1, "tt", 1.8, 27.0, None, 1)
# The heavy load of row step_overshoot_heavy, where the rail settles within
# 0.1 ms; at tt and 27 C it drifts for longer than the bench waits (pending
# ligret:rail-stability).
JOB_FS = engine.Job(1, "fs", 1.8, 125.0, None, 1)
ENGINES = ("own", "cace")
UNSETTLED_AT_TT = pytest.mark.xfail(
    strict=True, reason="listed miss ligret:rail-stability: at tt, 27 C the schematic's rail is not within 1 mV "
                        "of its final value in the first half of the hold, so the bench prints words and the run fails")


def run_once(kind, sheet, folder, job=JOB, **params):
    """One run of the step bench at JOB, tt and 27 C unless given, with PARAMS in place of the deck's .param values."""
    bench = sheet.bench("step")
    if kind == "own":
        runner = engine.OwnEngine(sheet, bench, "test")
    else:
        runner = engine.CaceEngine(sheet, bench, engine.cace_status()[0])
    runner.prepare(folder)
    for name, value in params.items():
        runner.netlist_text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}",
                                             runner.netlist_text)
        assert count == 1, f"the deck sets {name} {count} times"
    [outcome] = runner.run_chunk([job], folder, lambda: None)
    return outcome


def through_both(sheet, folder, job=JOB):
    cace_or_fail()
    with ThreadPoolExecutor(2) as workers:
        found = {kind: workers.submit(run_once, kind, sheet, folder / kind, job) for kind in ENGINES}
        return {kind: future.result() for kind, future in found.items()}


def printed(outcome):
    """The figures that a run printed, whether or not the run failed."""
    figures, _, _ = engine.printed_figures((outcome.folder / "ngspice_stdout.out").read_text())
    return figures


@pytest.fixture(scope="module")
def step_tt(tmp_path_factory):
    return through_both(SHEET, tmp_path_factory.mktemp("step"))


@pytest.fixture(scope="module")
def step_fs(tmp_path_factory):
    return through_both(SHEET, tmp_path_factory.mktemp("step_fs"), JOB_FS)


def same_figures(outcomes):
    """Every figure of the bench through both engines, within 0.1% of each other."""
    bench = SHEET.bench("step")
    for kind, outcome in outcomes.items():
        assert outcome.error is None, f"step through {kind}: {outcome.error}"
        assert sorted(outcome.figures) == sorted(bench.figures), kind
    own, cace = outcomes["own"].figures, outcomes["cace"].figures
    for figure in bench.figures:
        assert cace[figure] == pytest.approx(own[figure], rel=1e-3), figure


@UNSETTLED_AT_TT
def test_the_step_bench_gives_the_same_figures_through_both_engines(step_tt):
    same_figures(step_tt)


def test_the_step_bench_gives_the_same_figures_through_both_engines_at_fs(step_fs):
    same_figures(step_fs)
    figures = step_fs["own"].figures
    # Half the bank's current, which at fs and 125 C is some 10 uA.
    assert figures["step_na"] == pytest.approx(figures["bank_na"] / 2, rel=1e-5)
    assert figures["step_na"] > 2000


@UNSETTLED_AT_TT
def test_half_the_step_gives_about_half_the_dip(step_tt, tmp_path):
    figures = step_tt["own"].figures
    # At tt, 27 C the bank draws about 11 nA, so the floor sets the step.
    assert figures["step_na"] == pytest.approx(20, rel=1e-6)
    half = printed(run_once("own", SHEET, tmp_path, step_floor="10n"))
    assert half["step_na"] == pytest.approx(10, rel=1e-6)
    # The loop's gain falls a little as its load grows, so the ratio lies a
    # little under 2 (1.88 when written). A dip taken wrongly by a factor of 2
    # in either run gives about 1 or 4.
    ratio = figures["dip_mv"] / half["dip_mv"]
    assert 1.6 < ratio < 2.4, (figures["dip_mv"], half["dip_mv"])


def test_a_run_without_a_step_fails_for_want_of_a_settling_time(tmp_path):
    outcome = run_once("own", SHEET, tmp_path, step_floor="0", step_fraction="0")
    assert outcome.error == "unparsed figure line: settle_us = unmeasured"
    assert outcome.figures == {}
    assert printed(outcome)["dip_mv"] < 0.01


def test_a_missing_vret_fails_the_step_bench_through_both_engines(tmp_path):
    project = project_copy(tmp_path, "vret.spice")
    sheet = datasheet.parse(project / "blocks" / "stbyrail" / "cace" / "stbyrail.yaml", "stbyrail")
    assert sheet.project == project
    outcomes = through_both(sheet, tmp_path / "runs")
    for kind, outcome in outcomes.items():
        assert outcome.error is not None and outcome.figures == {}, kind
    assert "blocks/stbyrail/vret.spice" in outcomes["own"].error


def test_the_step_deck_includes_the_extracted_cell_and_vret_from_the_projects_root():
    text = DECK.read_text()
    assert text.splitlines()[0] == (
        "* Generated by xschem from blocks/stbyrail/cace/templates/tb_step.sch (make decks). Do not edit.")
    includes = re.findall(r"(?im)^\.(?:include|inc|lib)\s+(\S+)", text)
    assert includes == ["$ROOT/build/cell6t/cell6t.ext.spice", "$ROOT/blocks/stbyrail/vret.spice"]
    assert not re.search(r"(?im)^\.subckt", text)
    assert re.search(r"(?m)^xdut vdd 0 vrail stby stbyrail$", text)
    assert re.search(r"(?m)^vstby stby 0 dc \{vdd\}$", text)
