import os
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import drv, engine
from test_cli import project_copy

ROOT = Path(__file__).resolve().parent.parent
LIGRET = Path(sys.executable).parent / "ligret"


def outcome(corner, sample, drv_v, q0, q1, temperature=27.0, error=None):
    job = engine.Job(sample, corner, 1.8, temperature, sample, sample)
    figures = {} if error else {"drv_v": drv_v, "drv_q0_v": q0, "drv_q1_v": q1}
    return engine.Outcome(job, figures, error)


def test_the_distribution_of_one_corner_by_hand():
    # DRVs 0.10, 0.12, 0.14 V: mean 0.12 V, sample sigma 0.02 V, mean + 3 sigma 0.18 V.
    outcomes = [outcome("sf", 1, 0.10, 0.10, 0.05), outcome("sf", 2, 0.12, 0.05, 0.12),
                outcome("sf", 3, 0.14, 0.14, 0.09), outcome("tt", 1, 0.2, 0.2, 0.1),
                outcome("sf", 4, None, None, None, error="ngspice error")]
    found = drv.distribution(outcomes, [drv.Place("sf", 27.0)])
    entry = found["sf@27"]
    assert entry["mean"] == pytest.approx(0.12) and entry["sigma"] == pytest.approx(0.02)
    assert entry["mean_plus_3sigma"] == pytest.approx(0.18) and entry["largest"] == 0.14
    assert entry["at_bottom"] == 2 and entry["failed"] == 1 and entry["samples"] == 4


def test_one_sample_gives_no_statistics():
    found = drv.distribution([outcome("tt", 1, 0.1, 0.1, 0.1)], [drv.Place("tt", 27.0)])
    assert "mean" not in found["tt@27"]


@pytest.mark.parametrize("static, values, rises", [
    (0.235, [0.06, 0.08, 0.12, 0.18, 0.22], True),
    (0.235, [0.22, 0.18, 0.12, 0.08, 0.06], False),
    (0.235, [0.06, 0.06, 0.06, 0.06, 0.06], False),
    (0.235, [0.06, 0.08, None, 0.18, 0.22], False),
    (0.100, [0.06, 0.08, 0.10, 0.12, 0.15], False),
])
def test_the_interval_study_asks_the_transient_drv_to_rise_toward_the_static(static, values, rises):
    assert drv.rises_toward(static, values) is rises


@pytest.mark.parametrize("text, message", [("sf-40", "CORNER@TEMP"), ("sf@cold", "CORNER@TEMP"), ("@-40", "CORNER@TEMP")])
def test_a_garbled_place_fails(text, message):
    with pytest.raises(drv.BadInput, match=message):
        drv.parse_places(text)


def test_places_of_the_floor_add_the_temperatures_once():
    request = drv.Request("cell6t", ("tt", "sf"), ("sf@-40", "sf@-40", "tt@27"), 40, 1, "schematic", None, 2)
    main, extra = drv.places_of(request, drv.CORNERS)
    assert [place.key for place in main] == ["tt@27", "sf@27"] and [place.key for place in extra] == ["sf@-40"]
    with pytest.raises(drv.BadInput, match="unknown corner nokit"):
        drv.places_of(drv.Request("cell6t", ("nokit",), (), 40, 1, "schematic", None, 2), drv.CORNERS)


@pytest.mark.parametrize("arguments, env, message", [
    (("--mc", "0"), {}, "--mc 0"),
    (("--corners", "tt,nokit"), {}, "unknown corner nokit"),
    (("--seed", "-1"), {}, "--seed -1"),
    ((), {"PDK": "nokit"}, "no kit at"),
    (("--temps", "sf@cold"), {}, "CORNER@TEMP"),
    (("--netlist", "extracted", "--engine", "cace"), {}, None),
])
def test_bad_input_gives_one_line_and_touches_no_run(tmp_path, arguments, env, message):
    project = project_copy(tmp_path)
    sentinel = project / "runs" / "drv-earlier" / "results.csv"
    sentinel.parent.mkdir(parents=True)
    sentinel.write_text("engine: own (an earlier run)\n")
    result = subprocess.run([str(LIGRET), "drv", "cell6t", *arguments], cwd=project, capture_output=True, text=True,
                            timeout=300, env={**os.environ, **env})
    assert result.returncode == 2 and result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ligret drv: error:"), result.stderr
    if message:
        assert message in lines[0]
    assert sorted(path.name for path in (project / "runs").iterdir()) == ["drv-earlier"]
    assert sentinel.read_text() == "engine: own (an earlier run)\n"


def test_a_three_sample_run_reports_the_distribution_p_of_v_and_the_floor(tmp_path):
    # With 2 samples the 95% bound on a tail is so wide that no supply up to 0.8 V meets 1.5e-8.
    import csv
    import json
    project = project_copy(tmp_path)
    result = subprocess.run([str(LIGRET), "drv", "cell6t", "--corners", "fs", "--temps", "none", "--mc", "3",
                             "--engine", "own", "--jobs", "2"], cwd=project, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("engine: own (forced by --engine own")
    assert "worst corner fs 27 C by mean + 3 sigma" in result.stdout
    assert any(line.startswith("floor: ") and line.endswith("for 65536 cells, set by fs 27 C") for line in lines)
    report = project / "runs" / "drv-cell6t-fs@27-schematic-own-mc3-seed1"
    assert {"results.csv", "results.json", "report.txt", "histogram-fs.png", "p_of_v.png"} <= \
        {path.name for path in report.iterdir()}
    rows = list(csv.DictReader((report / "results.csv").open().readlines()[1:]))
    # signoff's fs samples 1 and 2 on the schematic: 0.106914 V and 0.135351 V.
    assert [(row["sample"], row["ngspice_seed"]) for row in rows] == [("1", "1"), ("2", "2"), ("3", "3")]
    assert [round(float(row["drv_v"]), 4) for row in rows[:2]] == [0.1069, 0.1354]
    data = json.loads((report / "results.json").read_text())
    assert data["worst_corner"] == "fs@27" and data["failed"] == 0
    assert 0.05 < data["floor"]["floor_v"] < 0.8


def test_an_ngspice_run_that_dies_is_a_counted_failure_that_fails_the_command(tmp_path):
    project = project_copy(tmp_path)
    template = project / "blocks" / "cell6t" / "cace" / "templates" / "tb_drv.sch"
    text = template.read_text()
    assert "* RESULTS\n" in text
    template.write_text(text.replace("* RESULTS\n", "* RESULTS\nlet broken = v(no_such_node)\n", 1))
    result = subprocess.run([str(LIGRET), "drv", "cell6t", "--corners", "tt", "--temps", "none", "--mc", "2",
                             "--engine", "own", "--jobs", "2"], cwd=project, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "failed: tt 27 C 1.8 V sample 1 (seed 1): ngspice error" in result.stdout
    assert "samples: 2 drv and 2 hold runs, failed: 2" in result.stdout


def test_the_tail_check_sets_the_gaussian_bound_alone_beside_the_count():
    from ligret import stats
    from ligret.curves import Lobes
    # Ten samples, one of which has lost its states at 300 mV: p(v) takes the count, the Gaussian bound does not.
    margins = [0.030, 0.032, 0.028, 0.035, 0.025, 0.031, 0.029, 0.033, 0.027, 0.0]
    samples = [{300: Lobes(value, 0.2 + value)} for value in margins]
    alone = drv.gaussian_loss(samples, 300)
    assert alone == pytest.approx(stats.tail_bound(margins) + stats.tail_bound([0.2 + value for value in margins]))
    assert drv.counted_loss(samples, 300) == pytest.approx(0.1)
    same = [{300: Lobes(0.0, 0.0)} for _ in range(3)]
    assert drv.gaussian_loss(same, 300) is None and drv.counted_loss(same, 300) == 2.0



@pytest.mark.xfail(strict=True, reason="listed miss ligret:pv-double-count: a lost state zeroes both lobes")
def test_a_sample_that_keeps_one_state_counts_once_in_the_counted_loss():
    from test_hold import butterfly
    from ligret.curves import hold_lobes
    # The q1 stable point splits by 99 mV of 200 mV, so the cell keeps q0 alone.
    lobes = hold_lobes(*butterfly(0.2, -0.099, 0.0, 0.18, 0.010, 0.005), 0.2)
    kept = hold_lobes(*butterfly(0.2, -0.18, 0.0, 0.18, 0.010, 0.005), 0.2)
    samples = [{200: lobes}, {200: kept}]
    assert lobes.a > 0 and lobes.b == 0.0
    assert drv.counted_loss(samples, 200) == pytest.approx(0.5)


# BOTH ENGINES
TABLE_HEAD = "corner       samples"


def table_and_floor(stdout):
    """The per-corner rows as numbers, and the floor lines, of a drv report."""
    lines = stdout.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(TABLE_HEAD)))
    rows = {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) != 10 or words[2] != "C":
            break
        rows[" ".join(words[:3])] = [float(word) for word in words[3:]]
    floors = [line for line in lines if line.startswith(("floor: ", "floor by place: "))]
    return rows, floors


@pytest.fixture(scope="module")
def sf_through_both(tmp_path_factory):
    # Four samples, the fewest at which the 95% bound lets some supply up to 0.8 V meet 1.5e-8 at sf.
    from test_cli import cace_or_fail
    cace_or_fail()
    project = project_copy(tmp_path_factory.mktemp("drv-both"))
    results = {}
    for name in ("cace", "own"):
        results[name] = subprocess.run([str(LIGRET), "drv", "cell6t", "--corners", "sf", "--temps", "none", "--mc",
                                        "4", "--seed", "7", "--engine", name, "--jobs", "2"], cwd=project,
                                       capture_output=True, text=True, timeout=900)
    return results


def test_drv_through_cace_and_the_own_engine_prints_the_same_table_and_floor(sf_through_both):
    for name, result in sf_through_both.items():
        assert result.returncode == 0, name + "\n" + result.stdout + result.stderr
    assert sf_through_both["cace"].stdout.splitlines()[0].startswith("engine: cace ")
    cace, own = (table_and_floor(sf_through_both[name].stdout) for name in ("cace", "own"))
    assert list(cace[0]) == list(own[0]) == ["sf 27 C"]
    # samples, mean, sigma, mean + 3 sigma, largest, states at the bottom, failed
    for got, expected in zip(cace[0]["sf 27 C"], own[0]["sf 27 C"]):
        assert abs(got - expected) <= 1e-3
    assert cace[0]["sf 27 C"][0] == 4 and cace[0]["sf 27 C"][-1] == 0
    assert len(cace[1]) == 2 and cace[1] == own[1]
    assert cace[1][-1].startswith("floor: 0.") and cace[1][-1].endswith(" V for 65536 cells, set by sf 27 C")


# RECORDED COMMANDS
def test_a_recorded_command_gives_its_request_on_the_given_workers():
    words = ["ligret", "drv", "cell6t", "--corners", "tt,sf", "--temps", "sf@-40", "--mc", "5", "--seed", "7",
             "--netlist", "extracted", "--engine", "own", "--cells", "256", "--jobs", "6"]
    request = drv.parse_command(words, 3)
    assert request == drv.Request("cell6t", ("tt", "sf"), ("sf@-40",), 5, 7, "extracted", "own", 3, 256)
    defaults = drv.parse_command(["ligret", "drv", "cell6t"], 1)
    assert (defaults.corners, defaults.temperature_places, defaults.mc, defaults.seed, defaults.netlist,
            defaults.engine, defaults.cells) == (drv.CORNERS, tuple(drv.TEMPERATURE_PLACES.split(",")), 40, 1,
                                                 "schematic", None, drv.DEFAULT_CELLS)


@pytest.mark.parametrize("words, message", [
    (["ligret", "bench", "cell6t", "hold"], "is no ligret drv command"),
    (["drv", "cell6t"], "is no ligret drv command"),
    (["ligret", "drv", "cell6t", "--mc", "five"], "does not parse (argument --mc: invalid int value: 'five')"),
    (["ligret", "drv"], "does not parse (the following arguments are required: BLOCK)"),
    (["ligret", "drv", "cell6t", "--help"], "does not parse (unrecognized arguments: --help)"),
    (["ligret", "drv", "cell6t", "--corners", ","], "does not parse (--corners: name at least one corner)"),
    (["ligret", "drv", "cell6t", "--temps", "sf@cold"], "does not parse (--temps sf@cold: give CORNER@TEMP"),
])
def test_a_garbled_recorded_command_fails_in_one_line(words, message):
    with pytest.raises(drv.BadInput) as raised:
        drv.parse_command(words, 1)
    assert message in str(raised.value) and "\n" not in str(raised.value)


def test_no_module_imports_the_command_line():
    result = subprocess.run([sys.executable, "-c", "import sys, ligret.rail, ligret.ecc, ligret.drv, ligret.size, "
                             "ligret.bench; print('ligret.cli' in sys.modules)"], capture_output=True, text=True,
                            timeout=60)
    assert result.stdout == "False\n", result.stderr
