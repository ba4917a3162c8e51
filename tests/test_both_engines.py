"""Every bench of the datasheet through CACE and through the own engine, with the same figures."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from ligret import datasheet, engine
from ligret.curves import read_hold
from test_cli import cace_or_fail

ROOT = Path(__file__).resolve().parent.parent
SHEET = datasheet.parse(ROOT / "blocks" / "cell6t" / "cace" / "cell6t.yaml", "cell6t")
ARRAY = datasheet.parse(ROOT / "blocks" / "array16x16" / "cace" / "array16x16.yaml", "array16x16")
SHEETS = {"cell6t": SHEET, "array16x16": ARRAY}
SIMULATED = [(block, name) for block, sheet in SHEETS.items()
             for name, bench in sheet.benches.items() if bench.tool == "ngspice"]
# One mismatch sample of seed 7 at sf, so that a seed or corner handed over
# wrongly by one engine shows as well as a condition in the wrong unit.
JOB = engine.Job(1, "sf", 1.8, 27.0, 1, engine.ngspice_seed(7, 1))


# UNITS OF THE CONDITIONS
@pytest.mark.parametrize("unit, value, expected", [
    ("mV", "50", "0.05"), ("mV", 800, "0.8"), ("mV", "410", str(410 * 0.001)), ("s", "0.001", "0.001"),
    ("s", "1e-05", "1e-05"), ("ms", "2", "0.002"), ("V", "1.8", "1.8"), ("\u00b0C", "-40", "-40"),
    ("pA", "1.5", str(1.5e-12)), ("kohm", "3", "3000.0"), (None, "7", "7"), ("", "7", "7"),
])
def test_a_condition_reaches_the_deck_in_its_base_unit(unit, value, expected):
    assert engine.deck_value(value, unit) == expected


@pytest.mark.parametrize("unit, value", [("mV", "50"), ("mV", "410"), ("s", "1e-05"), ("ms", "2"), ("V", "1.8"),
                                         ("\u00b0C", "-40"), ("pA", "1.5"), ("kohm", "3"), ("", "7")])
def test_the_own_conversion_is_caces(unit, value):
    cace_or_fail()
    from cace.common.spiceunits import spice_unit_convert
    assert engine.deck_value(value, unit) == spice_unit_convert((unit, value))


@pytest.mark.parametrize("unit, value, message", [
    ("furlong", "3", "condition unit 'furlong'"),
    ("mV", "fifty", "'fifty' in mV is not a number"),
])
def test_an_unknown_unit_or_a_garbled_value_fails(unit, value, message):
    with pytest.raises(engine.EngineError, match=message):
        engine.deck_value(value, unit)


def test_the_own_engine_hands_the_hold_window_over_in_volts(tmp_path):
    bench = SHEET.bench("hold")
    job = engine.Job(1, "sf", 1.8, 27.0, 1, 1, (("hold_from", "410"),))
    conditions = engine.conditions_of(job, SHEET, bench, tmp_path, tmp_path / "cell6t.spice", 0)
    assert conditions["hold_from"] == str(410 * 0.001) and conditions["hold_to"] == "0.8"
    assert conditions["standby"] == "0.001" and conditions["vdd"] == "1.8"


# EVERY BENCH THROUGH BOTH ENGINES
def run_once(kind, sheet, bench, folder, job=JOB):
    if kind == "own":
        runner = engine.OwnEngine(sheet, bench, "test")
    else:
        runner = engine.CaceEngine(sheet, bench, engine.cace_status()[0])
    runner.prepare(folder)
    [outcome] = runner.run_chunk([job], folder, lambda: None)
    return outcome


@pytest.fixture(scope="module")
def through_both(tmp_path_factory):
    """A function that runs one bench through both engines at once, each bench once for the module."""
    done = {}

    def run(name, block="cell6t"):
        if (block, name) not in done:
            cace_or_fail()
            sheet = SHEETS[block]
            bench = sheet.bench(name)
            folder = tmp_path_factory.mktemp(f"engines-{block}-{name}")
            with ThreadPoolExecutor(2) as workers:
                found = {kind: workers.submit(run_once, kind, sheet, bench, folder / kind) for kind in ("own", "cace")}
                done[(block, name)] = bench, {kind: future.result() for kind, future in found.items()}
        return done[(block, name)]

    return run


@pytest.mark.parametrize("block, name", SIMULATED)
def test_each_bench_gives_the_same_figures_through_both_engines(through_both, block, name):
    bench, outcomes = through_both(name, block)
    for kind, outcome in outcomes.items():
        assert outcome.error is None, f"{name} through {kind}: {outcome.error}"
        assert sorted(outcome.figures) == sorted(bench.figures), kind
    own, cace = outcomes["own"].figures, outcomes["cace"].figures
    for figure in bench.figures:
        assert cace[figure] == pytest.approx(own[figure], rel=1e-3, abs=1e-4), (name, figure)


def test_the_hold_bench_gives_the_same_curves_through_both_engines(through_both):
    _, outcomes = through_both("hold")
    own, cace = read_hold(outcomes["own"].folder), read_hold(outcomes["cace"].folder)
    assert sorted(own) == sorted(cace) == list(range(50, 801, 10))
    for millivolts in (200, 400, 800):
        for lobe in ("a", "b"):
            assert abs(getattr(own[millivolts], lobe) - getattr(cace[millivolts], lobe)) < 1e-3, (millivolts, lobe)
    # The files are named in mV through CACE too.
    assert all(re.fullmatch(r"hold_\d+mv_(fwd|rev)\.dat", path.name)
               for path in outcomes["cace"].folder.glob("hold_*"))


def test_no_bench_of_the_datasheet_runs_outside_ngspice_but_the_area():
    assert {name: bench.tool for name, bench in SHEET.benches.items() if bench.tool != "ngspice"} == {
        "area": "magic_area"}
    assert [name for name, bench in ARRAY.benches.items() if bench.tool != "ngspice"] == []


# A CONDITION SET WITH --at
def test_a_standby_supply_set_with_at_reaches_both_engines(tmp_path):
    bench = ARRAY.bench("pattern")
    job = engine.Job(1, "sf", 1.8, 27.0, 1, 1, (("standby_supply", "250"),))
    conditions = engine.conditions_of(job, ARRAY, bench, tmp_path, tmp_path / "array16x16.spice", 0)
    assert conditions["standby_supply"] == "0.25"
    default = engine.Job(1, "sf", 1.8, 27.0, 1, 1)
    assert engine.conditions_of(default, ARRAY, bench, tmp_path, tmp_path / "a.spice", 0)["standby_supply"] == "0.0"
    staged = engine.CaceEngine(ARRAY, bench, "test").stage(tmp_path / "cace", [job])
    assert yaml.safe_load(staged.read_text())["default_conditions"]["standby_supply"]["typical"] == "250"
    # The testbench takes Vret from vret.spice unless the condition is above 0.
    text = bench.template.read_text()
    assert r".param vstandby=\{CACE\{standby_supply\} > 0 ? CACE\{standby_supply\} : vret\}" in text
