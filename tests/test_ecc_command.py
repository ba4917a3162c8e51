import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import rail, stats
from test_cli import project_copy, runs_snapshot

LIGRET = Path(sys.executable).parent / "ligret"
RUN = "drv-cell6t-tt@27-schematic-own-mc5-seed1"


def ligret(project, *arguments):
    return subprocess.run([str(LIGRET), *arguments], cwd=project, capture_output=True, text=True, timeout=600)


def synthetic_p(millivolts):
    # A Gaussian DRV with mean 0.25 V and sigma 20 mV, one state.
    return 0.5 * math.erfc((millivolts / 1000 - 0.25) / (0.02 * math.sqrt(2)))


def drv_run(project, floor_v=None, p=None):
    p = p or {mv: synthetic_p(mv) for mv in range(50, 801, 10)}
    target = stats.target_probability(65536, 0.001)
    floor_mv = None if floor_v else stats.corner_floor(p, target)
    report = {"engine": "own (forced by --engine own)", "netlist": "schematic", "mc": 5, "seed": 1, "cells": 65536,
              "corners": {"tt@27": {}},
              "floor": {"target": target, "floor_v": floor_v or floor_mv / 1000, "place": "tt@27",
                        "p": {"tt@27": {str(mv): value for mv, value in p.items()}}}}
    folder = project / "runs" / RUN
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(report))
    return folder


@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    """One run of the study on the synthetic drv run, shared by the cases that read its report."""
    project = project_copy(tmp_path_factory.mktemp("study"))
    drv_run(project)
    result = ligret(project, "ecc", "cell6t", "--code", "31,26", "--vmin", "0.2", "--vmax", "0.8", "--drv", RUN,
                    "--jobs", "1")
    return project, result


STUDY_FOLDER = f"ecc-cell6t-31-26-200mv-800mv-cells65536-from-{RUN}"


def test_the_study_runs_on_a_drv_run_and_writes_its_report(study_run):
    project, result = study_run
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("engine: own")
    assert "floor: 0.370 V for 65536 cells (p at most 1.53e-08), set by tt 27 C" in lines
    for form in ("1.8 V x current", "v x current"):
        for scheme in ("none", "hamming", "limit"):
            assert sum(1 for line in lines if line.startswith(f"tt 27 C     {form:<16} {scheme:<8}")) == 1
        assert any(line.startswith(f"worst place tt 27 C, {form}:") for line in lines)
    folder = project / "runs" / STUDY_FOLDER
    assert (folder / "results.csv").read_text().startswith("engine: own")
    for name in ("results.json", "report.txt", "p_of_v.png", "curves-regulated-tt@27.png", "curves-paper-tt@27.png"):
        assert (folder / name).is_file(), name
    report = json.loads((folder / "results.json").read_text())
    # No rail run measured the draw in the copy, so P(v) takes the budget.
    assert ("P(v): 1.8 V x (cell leakage at v, mean of both states, + the rail-draw budget of 1.5 pA per cell, since "
            "no rail run runs/rail-stbyrail-vret-check-seed1/ measured the draw); beside it the paper's form, v x cell "
            "leakage") in lines
    assert report["rail_draw_a"] == 1.5e-12 and report["rail_draw_run"] is None
    regulated = report["places"]["tt@27"]["regulated"]["minima"]
    # The uncoded least lies at or below the floor, since its power falls with v.
    assert 0.2 <= regulated["none"]["supply_v"] <= 0.37
    assert regulated["limit"]["w_per_bit"] <= regulated["none"]["w_per_bit"]


def test_with_a_rail_run_the_study_takes_the_measured_draw(tmp_path, study_run):
    from test_rail_check import rail_run

    project = project_copy(tmp_path)
    drv_run(project)
    rail_run(project)
    result = ligret(project, "ecc", "cell6t", "--code", "31,26", "--vmin", "0.2", "--vmax", "0.8", "--drv", RUN,
                    "--jobs", "1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert ("P(v): 1.8 V x (cell leakage at v, mean of both states, + the rail's measured draw of 0.286 pA per cell "
            "(18.77 nA at fs in runs/rail-stbyrail-vret-check-seed1/ over the default bank of 65536 cells)); beside "
            "it the paper's form, v x cell leakage") in result.stdout.splitlines()
    measured = json.loads((project / "runs" / STUDY_FOLDER / "results.json").read_text())
    assert measured["rail_draw_a"] == pytest.approx(18.7717e-9 / 65536, rel=1e-12)
    assert measured["rail_draw_run"] == "rail-stbyrail-vret-check-seed1"
    # At the floor p is below 1.6e-8, so no coding's power per useful bit there moves by 1.8 V times the change of
    # draw, within 1e-6 of itself.
    budget = json.loads((study_run[0] / "runs" / STUDY_FOLDER / "results.json").read_text())
    moved = (budget["places"]["tt@27"]["regulated"]["reference_w_per_bit"]
             - measured["places"]["tt@27"]["regulated"]["reference_w_per_bit"])
    assert moved == pytest.approx(1.8 * (1.5e-12 - 18.7717e-9 / 65536), rel=1e-6)
    assert measured["places"]["tt@27"]["paper"] == budget["places"]["tt@27"]["paper"]


# A second computation of the study's figures, in plain Python from the same leakage sweep and p(v): the
# power per useful bit of each scheme on the 1 mV grid, its least, and the saving against no coding at the floor.
def reference_study(project):
    from ligret import leakage

    pools = sorted((project / "build" / "runs" / STUDY_FOLDER / "pool").rglob("leaksweep_q0.dat"))
    assert len(pools) == 1, pools
    sweep = leakage.read_sweep(pools[0].parent)
    current = dict(zip((int(mv) for mv in sweep.supplies_mv), sweep.current_a[0] / 2 + sweep.current_a[1] / 2))
    given = sorted(range(50, 801, 10))

    def p_at(mv):
        if mv in given:
            return min(max(synthetic_p(mv), 1e-300), 1.0)
        low = max(g for g in given if g < mv)
        high = low + 10
        a, b = math.log(max(synthetic_p(low), 1e-300)), math.log(max(synthetic_p(high), 1e-300))
        return min(math.exp(a + (b - a) * (mv - low) / 10), 1.0)

    def curves(power):
        out = {"none": {}, "hamming": {}, "limit": {}}
        for mv in range(200, 801):
            p, w = p_at(mv), power(mv)
            out["none"][mv] = w / (1 - p) ** 26 if p < 1 else math.inf
            out["hamming"][mv] = 31 / 26 * w / ((1 - p) ** 30 * (1 + 30 * p)) if p < 1 else math.inf
            out["limit"][mv] = w / (1 - p) if p < 1 else math.inf
        return out

    forms = {"regulated": lambda mv: 1.8 * (current[mv] + 1.5e-12), "paper": lambda mv: mv / 1000 * current[mv]}
    studies = {}
    for form, power in forms.items():
        schemes = curves(power)
        reference = schemes["none"][370]
        studies[form] = {}
        for scheme, curve in schemes.items():
            value = min(curve.values())
            studies[form][scheme] = {"curve": curve, "value": value, "saving": 1 - value / reference}
    return studies


def test_the_printed_and_written_figures_match_a_second_computation(study_run):
    project, result = study_run
    assert result.returncode == 0, result.stdout + result.stderr
    studies = reference_study(project)
    lines = result.stdout.splitlines()
    assert "supplies: 0.200 V to 0.800 V in 1 mV steps" in lines
    assert "floor: 0.370 V for 65536 cells (p at most 1.53e-08), set by tt 27 C" in lines
    folder = project / "runs" / STUDY_FOLDER
    csv_rows = [line.split(",") for line in (folder / "results.csv").read_text().splitlines()
                if line.startswith("tt@27,")]
    report = json.loads((folder / "results.json").read_text())
    assert report["floor_v"] == 0.37
    assert len(csv_rows) == 6
    forms = {"regulated": "1.8 V x current", "paper": "v x current"}
    for form, label in forms.items():
        for scheme, expected in studies[form].items():
            printed = [line for line in lines if line.startswith(f"tt 27 C     {label:<16} {scheme:<8}")]
            assert len(printed) == 1, lines
            fields = printed[0][len(f"tt 27 C     {label:<16} {scheme:<8}"):].split()
            supply_mv = round(float(fields[0]) * 1000)
            # The printed supply is a least of the second computation's curve.
            assert expected["curve"][supply_mv] == pytest.approx(expected["value"], rel=1e-9), (form, scheme)
            assert float(fields[1]) == pytest.approx(expected["value"] * 1e12, rel=6e-4), (form, scheme)
            assert float(fields[2].rstrip("%")) / 100 == pytest.approx(expected["saving"], abs=6e-4), (form, scheme)
            row = [row for row in csv_rows if row[1] == form and row[2] == scheme]
            assert len(row) == 1
            assert round(float(row[0][3]) * 1000) == supply_mv
            assert float(row[0][4]) == pytest.approx(expected["value"], rel=1e-5)
            assert float(row[0][5]) == pytest.approx(expected["saving"], abs=1e-5)
            minimum = report["places"]["tt@27"][form]["minima"][scheme]
            assert round(minimum["supply_v"] * 1000) == supply_mv
            assert minimum["w_per_bit"] == pytest.approx(expected["value"], rel=1e-9)
            assert minimum["saving"] == pytest.approx(expected["saving"], rel=1e-9, abs=1e-12)
        hamming = report["places"]["tt@27"][form]["minima"]["hamming"]
        none = report["places"]["tt@27"][form]["minima"]["none"]
        best = "hamming" if studies[form]["hamming"]["value"] < studies[form]["none"]["value"] else "none"

        def change(saving):
            return f"saves {saving:.1%}" if saving >= 0 else f"costs {-saving:.1%} more"

        assert (f"worst place tt 27 C, {label}: {best} is best; against no coding at the floor, Hamming at "
                f"{hamming['supply_v']:.3f} V {change(studies[form]['hamming']['saving'])} and no coding at "
                f"{none['supply_v']:.3f} V {change(studies[form]['none']['saving'])}") in lines


@pytest.mark.parametrize("arguments, message", [
    (("--code", "31,25"), "31,25 is no Hamming code"),
    (("--vmin", "0.5", "--vmax", "0.5"), "is not below --vmax"),
    (("--vmin", "0.8", "--vmax", "0.2"), "is not below --vmax"),
    (("--cells", "0"), "--cells 0: at least one cell"),
    (("--vmax", "0.9"), "801 mV lies outside the given supplies, 50 to 800 mV"),
    (("--vmin", "0.38"), "lies outside --vmin to --vmax"),
    (("--drv", "drv-cell6t-nothing"), "no drv run runs/drv-cell6t-nothing/results.json: ligret drv writes "
                                      "runs/RUNID/results.json, and --drv RUNID names the run"),
])
def test_bad_input_fails_in_one_line_and_touches_no_run(tmp_path, arguments, message):
    project = project_copy(tmp_path)
    drv_run(project)
    before = runs_snapshot(project)
    if "--drv" not in arguments:
        arguments += ("--drv", RUN)
    result = ligret(project, "ecc", "cell6t", *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr and len(result.stderr.splitlines()) == 1, result.stderr
    assert runs_snapshot(project) == before


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / "results.json").write_text("{\"floor\": {\"floor_v\""), "garbled drv report"),
    (lambda folder: drv_run(folder.parent.parent, floor_v=0.41), "gives a floor of 370 mV, not its 410 mV"),
    (lambda folder: drv_run(folder.parent.parent, floor_v=0.06, p={50: 1.0, 60: "x"}), "garbled"),
])
def test_a_garbled_drv_run_fails_in_one_line(tmp_path, garble, message):
    project = project_copy(tmp_path)
    garble(drv_run(project))
    before = runs_snapshot(project)
    result = ligret(project, "ecc", "cell6t", "--drv", RUN)
    assert result.returncode == 2 and message in result.stderr and len(result.stderr.splitlines()) == 1, result.stderr
    assert runs_snapshot(project) == before


def test_without_drv_the_study_takes_the_run_vret_names(tmp_path):
    project = project_copy(tmp_path)
    (project / "blocks" / "stbyrail" / "vret.spice").unlink()
    result = ligret(project, "ecc", "cell6t")
    assert result.returncode == 2 and "no --drv run given" in result.stderr


def test_on_a_fresh_clone_the_study_names_the_command_that_makes_its_run(tmp_path):
    project = project_copy(tmp_path)
    committed = rail.read_vret(project / rail.VRET_FILE)
    result = ligret(project, "ecc", "cell6t", "--code", "31,26", "--vmin", "0.2", "--vmax", "0.8")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.splitlines() == [
        f"ligret ecc: error: no drv run runs/{committed.run}/results.json: make it with {committed.command}, "
        f"or name another drv run with --drv RUNID"], result.stderr
    assert str(tmp_path) not in result.stderr and not (project / "runs").exists()
