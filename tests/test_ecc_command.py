import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import stats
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


def test_the_study_runs_on_a_drv_run_and_writes_its_report(tmp_path):
    project = project_copy(tmp_path)
    drv_run(project)
    result = ligret(project, "ecc", "cell6t", "--code", "31,26", "--vmin", "0.2", "--vmax", "0.8", "--drv", RUN,
                    "--jobs", "1")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("engine: own")
    assert "floor: 0.370 V for 65536 cells (p at most 1.53e-08), set by tt 27 C" in lines
    for form in ("1.8 V x current", "v x current"):
        for scheme in ("none", "hamming", "limit"):
            assert sum(1 for line in lines if line.startswith(f"tt 27 C     {form:<16} {scheme:<8}")) == 1
        assert any(line.startswith(f"worst place tt 27 C, {form}:") for line in lines)
    folder = project / "runs" / f"ecc-cell6t-31-26-200mv-800mv-cells65536-from-{RUN}"
    assert (folder / "results.csv").read_text().startswith("engine: own")
    for name in ("results.json", "report.txt", "p_of_v.png", "curves-regulated-tt@27.png", "curves-paper-tt@27.png"):
        assert (folder / name).is_file(), name
    report = json.loads((folder / "results.json").read_text())
    regulated = report["places"]["tt@27"]["regulated"]["minima"]
    # The uncoded least lies at or below the floor, since its power falls with v.
    assert 0.2 <= regulated["none"]["supply_v"] <= 0.37
    assert regulated["limit"]["w_per_bit"] <= regulated["none"]["w_per_bit"]


@pytest.mark.parametrize("arguments, message", [
    (("--code", "31,25"), "31,25 is no Hamming code"),
    (("--vmin", "0.5", "--vmax", "0.5"), "is not below --vmax"),
    (("--vmin", "0.8", "--vmax", "0.2"), "is not below --vmax"),
    (("--cells", "0"), "--cells 0: at least one cell"),
    (("--vmax", "0.9"), "801 mV lies outside the given supplies, 50 to 800 mV"),
    (("--vmin", "0.38"), "lies outside --vmin to --vmax"),
    (("--drv", "drv-cell6t-nothing"), "no drv run at"),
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
