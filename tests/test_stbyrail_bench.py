"""The rail bench at tt through both engines, against each other and against Vret's file."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ligret import datasheet, engine
import test_both_engines as both_engines
from test_cli import cace_or_fail, ligret

ROOT = Path(__file__).resolve().parent.parent
SHEET = datasheet.parse(ROOT / "blocks" / "stbyrail" / "cace" / "stbyrail.yaml", "stbyrail")
DECK = ROOT / "blocks" / "stbyrail" / "benches" / "rail.sp"
VRET = ROOT / "blocks" / "stbyrail" / "vret.spice"
CELL = ROOT / "build" / "cell6t" / "cell6t.ext.spice"
JOB = engine.Job(1, "tt", 1.8, 27.0, None, 1)
ENGINES = ("own", "cace")


def run_once(kind, sheet, folder):
    return both_engines.run_once(kind, sheet, sheet.bench("rail"), folder, JOB)


def through_both(sheet, folder):
    cace_or_fail()
    with ThreadPoolExecutor(2) as workers:
        found = {kind: workers.submit(run_once, kind, sheet, folder / kind) for kind in ENGINES}
        return {kind: future.result() for kind, future in found.items()}


def vret_millivolts(text):
    """Vret and its floor in mV from the .param lines of vret.spice."""
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text))
    missing = [name for name in ("vret", "vret_floor") if name not in values]
    assert not missing, f"vret.spice has no {', '.join(missing)}"
    return 1000 * float(values["vret"]), 1000 * float(values["vret_floor"])


def project_copy(tmp_path, *leave_out):
    """The rail's folder, the extracted cell and signoff's folder, in a folder of the test's own."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", project / "signoff")
    shutil.copytree(ROOT / "blocks" / "stbyrail", project / "blocks" / "stbyrail",
                    ignore=shutil.ignore_patterns(*leave_out))
    (project / "build" / "cell6t").mkdir(parents=True)
    shutil.copy(CELL, project / "build" / "cell6t" / CELL.name)
    return project


@pytest.fixture(scope="module")
def rail_tt(tmp_path_factory):
    return through_both(SHEET, tmp_path_factory.mktemp("rail"))


def test_the_rail_bench_gives_the_same_figures_through_both_engines(rail_tt):
    bench = SHEET.bench("rail")
    for kind, outcome in rail_tt.items():
        assert outcome.error is None, f"rail through {kind}: {outcome.error}"
        assert sorted(outcome.figures) == sorted(bench.figures), kind
    own, cace = rail_tt["own"].figures, rail_tt["cace"].figures
    for figure in bench.figures:
        assert cace[figure] == pytest.approx(own[figure], rel=1e-3), figure


def test_the_band_is_the_rails_distance_from_the_nearer_edge(rail_tt):
    vret, floor = vret_millivolts(VRET.read_text())
    for kind, outcome in rail_tt.items():
        assert outcome.error is None, f"rail through {kind}: {outcome.error}"
        figures = outcome.figures
        rail = figures["vrail_mv"]
        # The hand calculation holds where the rail stands still at the end, so
        # its end must be as far from Vret as its worst point late in standby.
        assert abs(figures["error_mv"] - abs(rail - vret)) < 2, f"{kind}: the rail is not flat at the end"
        expected = min(rail - floor, 2 * vret - floor - rail)
        assert abs(figures["band_mv"] - expected) < 2, (kind, figures["band_mv"], expected)


def expected_step_and_standby(bank_active_na):
    """The rail bench's cap on the time step (us) and its standby (ms) for a bank
    current at VDD: 2 us up to 0.5 uA and 100 ms up to 1 uA, each shrinking
    inversely above, to at least 0.1 us and 10 ms."""
    microamps = bank_active_na / 1000
    return max(0.1, min(2.0, 2.0 * 0.5 / microamps)), max(10.0, min(100.0, 100.0 / microamps))


def test_the_hand_rule_for_the_step_and_the_standby_holds_at_each_limit():
    assert expected_step_and_standby(400) == (2.0, 100.0)
    assert expected_step_and_standby(600) == pytest.approx((2.0 * 0.5 / 0.6, 100.0))
    assert expected_step_and_standby(2000) == pytest.approx((0.5, 50.0))
    assert expected_step_and_standby(8000) == pytest.approx((0.125, 12.5))
    assert expected_step_and_standby(12000) == (0.1, 10.0)


def test_at_27_c_the_bench_runs_100_ms_with_a_2_us_step(rail_tt):
    for kind, outcome in rail_tt.items():
        assert outcome.error is None, f"rail through {kind}: {outcome.error}"
        figures = outcome.figures
        assert figures["bank_active_na"] < 500, kind
        assert (figures["step_us"], figures["standby_ms"]) == pytest.approx((2.0, 100.0), rel=1e-6), kind


def test_at_125_c_the_step_and_the_standby_shrink_with_the_banks_current(tmp_path):
    """The own engine at tt, 125 C, 1.62 V on the schematic, where the bank at
    VDD draws some 6.5 uA: the printed cap and standby against the rule above,
    from the bank current that the same run prints."""
    job = engine.Job(1, "tt", 1.62, 125.0, None, 1)
    outcome = both_engines.run_once("own", SHEET, SHEET.bench("rail"), tmp_path, job)
    assert outcome.error is None, outcome.error
    figures = outcome.figures
    assert figures["bank_active_na"] > 2000, figures
    step, standby = expected_step_and_standby(figures["bank_active_na"])
    assert figures["step_us"] == pytest.approx(step, rel=0.01), figures
    assert figures["standby_ms"] == pytest.approx(standby, rel=0.01), figures
    assert figures["step_us"] < 0.5 and figures["standby_ms"] < 30, figures


def test_a_missing_vret_fails_the_bench_through_both_engines(tmp_path):
    project = project_copy(tmp_path, "vret.spice")
    sheet = datasheet.parse(project / "blocks" / "stbyrail" / "cace" / "stbyrail.yaml", "stbyrail")
    assert sheet.project == project
    outcomes = through_both(sheet, tmp_path / "runs")
    for kind, outcome in outcomes.items():
        assert outcome.error is not None and outcome.figures == {}, kind
    assert "blocks/stbyrail/vret.spice" in outcomes["own"].error


def test_ligret_bench_prints_every_figure_with_its_unit_and_the_rows(tmp_path):
    project = project_copy(tmp_path)
    result = ligret("bench", "stbyrail", "rail", "--corner", "tt", "--engine", "own", "--jobs", "1", cwd=project)
    assert result.returncode == 0, result.stdout + result.stderr
    units = {"band_mv": "mV ", "error_mv": "mV ", "standby_ratio": "", "draw_na": "nA ", "entry_ms": "ms ",
             "return_us": "us ", "vrail_mv": "mV ", "bank_standby_na": "nA ", "bank_active_na": "nA ",
             "step_us": "us ", "standby_ms": "ms "}
    for figure, unit in units.items():
        assert re.search(rf"(?m)^{figure} = \S+ {unit}at tt, 27 C, 1.8 V$", result.stdout), (figure, result.stdout)
    for row in ("rail_band", "standby_ratio", "rail_error"):
        assert re.search(rf"(?m)^row {row}: .* at tt, 27 C, 1.8 V, .*: (met|unmet)", result.stdout), (row, result.stdout)


def test_the_deck_includes_the_extracted_cell_and_vret_from_the_projects_root():
    text = DECK.read_text()
    assert text.splitlines()[0] == (
        "* Generated by xschem from blocks/stbyrail/cace/templates/tb_rail.sch (make decks). Do not edit.")
    includes = re.findall(r"(?im)^\.(?:include|inc|lib)\s+(\S+)", text)
    assert includes == ["$ROOT/build/cell6t/cell6t.ext.spice", "$ROOT/blocks/stbyrail/vret.spice"]
    # signoff supplies the rail itself, so the deck holds no subcircuit.
    assert not re.search(r"(?im)^\.subckt", text)
    assert re.search(r"(?m)^xdut vdd 0 vrail stby stbyrail$", text)
