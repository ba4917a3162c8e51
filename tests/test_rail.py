import json
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import rail
from test_cli import project_copy, runs_snapshot
from test_rail_check import fake_pool

ROOT = Path(__file__).resolve().parent.parent
LIGRET = Path(sys.executable).parent / "ligret"
# Five tt samples of seed 1 on the schematic put the floor at 300 mV (ligret drv
# cell6t --corners tt --temps none --mc 5 --seed 1 --netlist schematic --engine own).
SMALL_COMMAND = ("ligret drv cell6t --corners tt --temps none --mc 5 --seed 1 --netlist schematic --engine own "
                 "--cells 65536")
SMALL_RUN = "drv-cell6t-tt@27-schematic-own-mc5-seed1"
DEFAULT_RUN = "drv-cell6t-tt@27+ss@27+ff@27+sf@27+fs@27+tt@-40+ss@-40+sf@-40+ff@125+fs@125-extracted-own-mc40-seed7"


def ligret(project, *arguments):
    return subprocess.run([str(LIGRET), *arguments], cwd=project, capture_output=True, text=True, timeout=600)


def vret_text(run=SMALL_RUN, command=SMALL_COMMAND, floor="0.300", vret="0.350"):
    return "\n".join(["* a vret.spice of the test", f"* run: {run}", f"* command: {command}",
                      f".param vret_floor={floor}", f".param vret={vret}", ""])


@pytest.mark.parametrize("floor_mv, vret_mv", [(430, 480), (420, 470), (431, 490), (439, 490), (440, 490),
                                               (300, 350)])
def test_vret_is_the_floor_plus_50_mv_rounded_up_to_10_mv(floor_mv, vret_mv):
    assert rail.vret_of(floor_mv) == vret_mv
    assert rail.judge_vret(floor_mv, vret_mv) == []


@pytest.mark.parametrize("floor_mv, vret_mv, message", [
    (430, 470, "not the floor"), (430, 490, "not the floor"), (430, 500, "more than 60 mV above")])
def test_a_vret_off_its_floor_is_wrong(floor_mv, vret_mv, message):
    assert any(message in line for line in rail.judge_vret(floor_mv, vret_mv))


def test_a_vret_just_60_mv_above_the_floor_is_not_too_high():
    assert not any("more than 60 mV above" in line for line in rail.judge_vret(430, 490))
    assert any("more than 60 mV above" in line for line in rail.judge_vret(430, 491))


def test_the_committed_vret_file_reads_and_names_an_extracted_own_run():
    committed = rail.read_vret(ROOT / rail.VRET_FILE)
    assert rail.judge_vret(committed.floor_mv, committed.vret_mv) == []
    words = shlex.split(committed.command)
    assert words[:3] == ["ligret", "drv", "cell6t"]
    assert words[words.index("--netlist") + 1] == "extracted" and words[words.index("--engine") + 1] == "own"


@pytest.mark.parametrize("text, message", [
    (vret_text(vret="0.35a"), "is not a number"),
    (vret_text(floor="0.3005"), "whole number of millivolts"),
    (vret_text(floor="0.30001"), "whole number of millivolts"),
    (vret_text(floor="-0.300"), "whole number of millivolts"),
    (vret_text().replace(".param vret=0.350\n", ""), "no vret"),
    (vret_text().replace("* run:", "* ran:"), "no run"),
    (vret_text() + ".param vret=0.360\n", "a second vret"),
    (vret_text() + "vret 0 0.35\n", "not a line of vret.spice"),
    ("", "no run, command, vret_floor, vret"),
])
def test_a_garbled_vret_file_fails(tmp_path, text, message):
    path = tmp_path / "vret.spice"
    path.write_text(text)
    with pytest.raises(rail.BadInput, match=message):
        rail.read_vret(path)


def test_a_missing_vret_file_fails(tmp_path):
    with pytest.raises(rail.BadInput, match="not found"):
        rail.read_vret(tmp_path / "vret.spice")


def small_project(tmp_path, text):
    project = project_copy(tmp_path)
    (project / rail.VRET_FILE).write_text(text)
    return project


def check(project):
    """The check in PROJECT on 2 workers, its status and its output."""
    lines = []
    status = rail.check(project, rail.Request("stbyrail", "check", None, 2), lines.append)
    return status, "\n".join(lines)


# The floor's cases fake the rail bench's runs with good figures, since the rail
# sits at 480 mV and the small run's Vret is 350 mV. tests/test_rail_check.py
# runs the rail bench.
def test_the_check_passes_a_fresh_vret_and_fails_a_stale_one(tmp_path, monkeypatch):
    fake_pool(monkeypatch)
    project = small_project(tmp_path, vret_text())
    status, fresh = check(project)
    assert status == 0, fresh
    assert "vret check passed: floor 300 mV and Vret 350 mV" in fresh
    assert "hold butterflies from 280 mV to 320 mV, 5 runs" in fresh
    assert "recomputation: 5 hold runs on 2 workers in" in fresh
    assert "worst error plus 3-sigma offset: 8.48 mV against the 30 mV rail-error allowance" in fresh
    # A resized cell would leave a floor 10 mV off; so does an edited file.
    (project / rail.VRET_FILE).write_text(vret_text(floor="0.310", vret="0.360"))
    status, stale = check(project)
    assert status == 1
    assert "vret check failed: floor 300 mV recomputed against 310 mV" in stale
    (project / rail.VRET_FILE).write_text(vret_text(vret="0.340"))
    status, low = check(project)
    assert status == 1 and "Vret 340 mV is not the floor 300 mV" in low


def test_the_check_fails_on_the_rail_alone(tmp_path, monkeypatch):
    fake_pool(monkeypatch, lambda job, figures: figures.update(error_mv=27.6) if job.corner == "ff" else None)
    status, output = check(small_project(tmp_path, vret_text()))
    assert status == 1
    failures = [line for line in output.splitlines() if line.startswith("vret check failed:")]
    assert failures == ["vret check failed: the rail's worst error 27.60 mV at ff plus its 3-sigma offset 2.48 mV at "
                        "tt is 30.08 mV, over the 30 mV rail-error allowance",
                        "vret check failed: Vret 350 mV lies below the floor 300 mV plus the rail's 30.08 mV and the "
                        "20 mV noise margin (350.08 mV)"], output


@pytest.mark.parametrize("floor, vret, message", [
    ("0.200", "0.250", "the floor lies above 220 mV"),
    ("0.400", "0.450", "so the floor lies at or below it"),
])
def test_the_check_fails_a_floor_far_off_the_recomputed_one(tmp_path, monkeypatch, floor, vret, message):
    fake_pool(monkeypatch)
    status, output = check(small_project(tmp_path, vret_text(floor=floor, vret=vret)))
    assert status == 1 and message in output, output


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    (vret_text(vret="oops"), "is not a number"),
    (vret_text(run="drv-cell6t-tt@27-schematic-own-mc5-seed2"), "not the drv-cell6t-tt@27-schematic-own-mc5-seed2"),
    (vret_text(command="ligret bench cell6t hold"), "is no ligret drv command"),
    (vret_text(command="ligret drv cell6t --mc five"), "does not parse"),
])
def test_the_check_of_a_missing_or_garbled_vret_file_fails_in_one_line(tmp_path, text, message):
    project = project_copy(tmp_path)
    path = project / rail.VRET_FILE
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    result = ligret(project, "rail", "stbyrail", "--vret", "check")
    assert result.returncode == 2 and message in result.stderr and len(result.stderr.splitlines()) == 1, result.stderr


def drv_run(project, floor_v=0.43, netlist="extracted", engine="own (forced by --engine own)"):
    report = {"engine": engine, "netlist": netlist, "mc": 40, "seed": 7, "cells": 65536,
              "corners": {f"{corner}@27": {} for corner in ("tt", "ss", "ff", "sf", "fs")},
              "floor": {"target": 1.53e-8, "floor_v": floor_v, "place": "sf@-40",
                        "p": {key: {"430": 2.9e-9} for key in
                              ("tt@27", "ss@27", "ff@27", "sf@27", "fs@27", "tt@-40", "ss@-40", "sf@-40", "ff@125",
                               "fs@125")}}}
    folder = project / "runs" / DEFAULT_RUN
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(report))
    # The run names the extracted netlist, which make extract builds.
    extracted = project / "build" / "cell6t" / "cell6t.ext.spice"
    extracted.parent.mkdir(parents=True, exist_ok=True)
    extracted.write_text("* stand-in for the test\n")
    return folder


def test_auto_writes_vret_from_the_drv_run(tmp_path):
    project = project_copy(tmp_path)
    drv_run(project)
    result = ligret(project, "rail", "stbyrail", "--vret", "auto")
    assert result.returncode == 0, result.stderr
    written = rail.read_vret(project / rail.VRET_FILE)
    assert (written.floor_mv, written.vret_mv, written.run) == (430, 480, DEFAULT_RUN)
    assert shlex.split(written.command) == rail.default_drv_command()


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "results.json").unlink(), f"no drv run runs/{DEFAULT_RUN}/results.json: make it with "
                                                       f"{shlex.join(rail.default_drv_command())}, or name"),
    (lambda folder: (folder / "results.json").write_text("{\"floor\": "), "garbled drv report"),
    (lambda folder: (folder / "results.json").write_text("{\"floor\": {}}"), "garbled drv report"),
    (lambda folder: drv_run(folder.parent.parent, floor_v=0.44), "no p(v) at its floor 440 mV at sf@-40"),
])
def test_auto_fails_on_a_missing_or_garbled_drv_run_and_writes_nothing(tmp_path, change, message):
    project = project_copy(tmp_path)
    change(drv_run(project))
    before = (project / rail.VRET_FILE).read_bytes()
    runs = runs_snapshot(project)
    result = ligret(project, "rail", "stbyrail", "--vret", "auto")
    assert result.returncode == 2 and message in result.stderr and len(result.stderr.splitlines()) == 1
    assert (project / rail.VRET_FILE).read_bytes() == before and runs_snapshot(project) == runs


@pytest.mark.parametrize("netlist, engine", [("schematic", "own (forced by --engine own)"), ("extracted", "cace 2.13.0")])
def test_auto_takes_only_a_run_that_ci_can_repeat(tmp_path, netlist, engine):
    project = project_copy(tmp_path)
    drv_run(project, netlist=netlist, engine=engine)
    result = ligret(project, "rail", "stbyrail", "--vret", "auto")
    assert result.returncode == 2 and "extracted cell through the own engine" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (("nokit", "--vret", "auto"), "unknown block nokit"),
    (("stbyrail", "--vret", "auto", "--jobs", "-1"), "at least one worker"),
    (("stbyrail", "--vret", "check", "--drv", "x"), "--drv goes with --vret auto"),
])
def test_bad_rail_input_fails_in_one_line(tmp_path, arguments, message):
    result = ligret(project_copy(tmp_path), "rail", *arguments)
    assert result.returncode == 2 and message in result.stderr and len(result.stderr.splitlines()) == 1
