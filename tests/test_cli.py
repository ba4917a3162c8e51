"""`ligret bench` as users run it: the console script in the venv, in the project or a copy of it."""
import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIGRET = Path(sys.executable).parent / "ligret"


def ligret(*arguments, cwd=ROOT, env=None):
    return subprocess.run([str(LIGRET), *arguments], cwd=cwd, capture_output=True, text=True, timeout=900,
                          env={**os.environ, **(env or {})})


def project_copy(tmp_path):
    """The parts of the project a bench reads, in a folder of the test's own."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "blocks" / "cell6t", project / "blocks" / "cell6t")
    shutil.copytree(ROOT / "signoff", project / "signoff")
    shutil.copytree(ROOT / "blocks" / "stbyrail", project / "blocks" / "stbyrail")
    return project


def runs_snapshot(project):
    runs = project / "runs"
    return {path: (path.stat().st_mtime_ns, path.read_bytes() if path.is_file() else None)
            for path in sorted(runs.rglob("*"))} if runs.exists() else {}


def with_sentinel(project):
    folder = project / "runs" / "bench-earlier-run"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.csv").write_text("engine: own (an earlier run)\n")
    return runs_snapshot(project)


def figure(stdout, name):
    match = re.search(rf"^{name} = (\S+) ", stdout, re.MULTILINE)
    assert match, f"no {name} in:\n{stdout}"
    return float(match.group(1))


def test_help_names_the_command_and_its_options():
    top = ligret("--help")
    assert top.returncode == 0 and "bench" in top.stdout
    sub = ligret("bench", "--help")
    assert sub.returncode == 0
    for option in ("--corner", "--engine", "--mc", "--seed", "--jobs"):
        assert option in sub.stdout


# BAD INPUT
@pytest.mark.parametrize("arguments, message", [
    (("bench", "nocell", "snm"), "unknown block nocell"),
    (("bench", "cell6t", "nobench"), "no parameter nobench"),
    (("bench", "cell6t", "area"), "runs magic_area"),
    (("bench", "cell6t", "snm", "--corner", "tt", "nokit"), "unknown corner nokit"),
    (("bench", "cell6t", "drv", "--mc", "0"), "--mc 0"),
    (("bench", "cell6t", "drv", "--mc", "2", "--seed", "-1"), "--seed -1"),
    (("bench", "cell6t", "snm", "--engine", "spectre"), "invalid choice: 'spectre'"),
    (("bench", "cell6t", "drv", "--mc", "two"), "invalid int value: 'two'"),
    (("bench", "cell6t"), "required"),
    (("bench", "cell6t", "hold", "--at", "hold_from"), "give NAME=VALUE"),
    (("bench", "cell6t", "hold", "--at", "vdd=1.2"), "set vdd with --vdd"),
    (("bench", "cell6t", "hold", "--at", "nokit=3"), "cell6t has no condition nokit"),
    (("bench", "cell6t", "hold", "--at", "hold_from=fifty"), "'fifty' is not a number"),
    (("bench", "cell6t", "hold", "--at", "hold_from=nan"), "'nan' is not a finite number"),
    (("bench", "cell6t", "hold", "--at", "hold_from=50", "--at", "hold_from=60"), "hold_from is set twice"),
    (("bench", "cell6t", "snm", "--netlist", "layout"), "invalid choice: 'layout'"),
    (("bench", "cell6t", "snm", "--corner", "tt", "--netlist", "extracted"),
     "no build/cell6t/cell6t.ext.spice; make extract builds it"),
    (("bench", "cell6t", "snm", "--netlist", "extracted", "--engine", "cace"), "runs on the own engine"),
])
def test_bad_input_gives_one_line_and_touches_no_run(tmp_path, arguments, message):
    project = project_copy(tmp_path)
    before = with_sentinel(project)
    result = ligret(*arguments, cwd=project)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ligret") and message in lines[0], result.stderr
    assert runs_snapshot(project) == before
    assert not (project / "build").exists()


@pytest.mark.parametrize("change, message", [
    (lambda sheet: sheet.write_text(sheet.read_text().replace("  wm: &wm_tool\n", "  wm: &wm_tool\n  [\n", 1)),
     "not readable YAML at line"),
    (lambda sheet: sheet.write_text(sheet.read_text().replace("cace_format: 5.2", "cace_format: 4.0")),
     "cace_format 4.0"),
    (lambda sheet: (sheet.parent / "templates" / "tb_wm.sch").unlink(), "testbench .*tb_wm.sch not found"),
    (lambda sheet: sheet.unlink(), "unknown block cell6t: no datasheet"),
], ids=["garbled", "other-format", "missing-testbench", "missing-datasheet"])
def test_a_broken_datasheet_gives_one_line_and_touches_no_run(tmp_path, change, message):
    project = project_copy(tmp_path)
    change(project / "blocks" / "cell6t" / "cace" / "cell6t.yaml")
    before = with_sentinel(project)
    result = ligret("bench", "cell6t", "wm", "--corner", "tt", cwd=project)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and re.search(message, lines[0]), result.stderr
    assert runs_snapshot(project) == before


def test_outside_a_project_it_says_so(tmp_path):
    result = ligret("bench", "cell6t", "snm", cwd=tmp_path)
    assert result.returncode == 2 and "no project here" in result.stderr


def test_an_ngspice_error_fails_the_run_with_its_line_and_counts_it(tmp_path):
    project = project_copy(tmp_path)
    template = project / "blocks" / "cell6t" / "cace" / "templates" / "tb_wm.sch"
    text = template.read_text()
    assert "* RESULTS\n" in text
    template.write_text(text.replace("* RESULTS\n", "* RESULTS\nlet broken = v(no_such_node)\n", 1))
    before = with_sentinel(project)
    result = ligret("bench", "cell6t", "wm", "--corner", "tt", "ss", "--engine", "own", cwd=project)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(r"failed: run 1, tt .*ngspice error: .*no_such_node", result.stdout), result.stdout
    assert re.search(r"failed: run 2, ss .*ngspice error: .*no_such_node", result.stdout), result.stdout
    assert "runs: 2, failed: 2" in result.stdout
    report = project / "runs" / "bench-cell6t-wm-tt+ss-own-nominal-1.8v-27c"
    rows = list(csv.reader((report / "results.csv").open()))
    assert rows[0][0].startswith("engine: own (forced by --engine own")
    assert [row[7] for row in rows[2:]] != ["", ""] and len(rows) == 4
    assert json.loads((report / "results.json").read_text())["failed"] == 2
    # The earlier run is left as it was; only the new report folder is added.
    after = runs_snapshot(project)
    assert {path: after[path] for path in before} == before


def test_without_cace_the_own_engine_runs_and_says_why(tmp_path):
    project = project_copy(tmp_path)
    shadow = tmp_path / "shadow" / "cace"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text("raise ImportError('cace shadowed by the test')\n")
    env = {"PYTHONPATH": str(shadow.parent)}
    result = ligret("bench", "cell6t", "snm", "--corner", "tt", cwd=project, env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0] == "engine: own (cace not importable: ImportError: cace shadowed by the test)"
    forced = ligret("bench", "cell6t", "snm", "--corner", "tt", "--engine", "cace", cwd=project, env=env)
    assert forced.returncode == 2 and "--engine cace: cace not importable" in forced.stderr


def cace_or_fail():
    # CI installs CACE, so a CACE that does not import fails these cases
    # instead of skipping them.
    from ligret import engine
    version, reason = engine.cace_status()
    if version is None:
        pytest.fail(f"cace not importable ({reason}): the CACE engine was not compared")


@pytest.fixture(scope="module")
def snm_tt(tmp_path_factory):
    """Read SNM at tt through the own engine, CACE (when it imports) and signoff sim."""
    project = project_copy(tmp_path_factory.mktemp("snm"))
    results = {"own": ligret("bench", "cell6t", "snm", "--corner", "tt", "--engine", "own", cwd=project)}
    from ligret import engine
    if engine.cace_status()[0] is not None:
        results["cace"] = ligret("bench", "cell6t", "snm", "--corner", "tt", cwd=project)
    out = tmp_path_factory.mktemp("signoff-snm")
    signoff = subprocess.run(["signoff", "sim", "signoff/cell6t.toml", "snm", "--corner", "tt", "--schematic",
                              "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert signoff.returncode == 0, signoff.stdout + signoff.stderr
    values = {row["row"]: float(row["value"]) for row in csv.DictReader((out / "spec" / "values.csv").open())
              if row["where"] == "tt"}
    return project, results, values["read_snm"]


@pytest.mark.parametrize("engine, first_line", [
    ("own", r"engine: own \(forced by --engine own; cace \S+ importable\)|engine: own \(cace not importable: .+\)"),
    ("cace", r"engine: cace \d+\.\d+\.\d+"),
])
def test_read_snm_through_each_engine_is_signoffs(snm_tt, engine, first_line):
    project, results, signoff_snm = snm_tt
    if engine == "cace":
        cace_or_fail()
    result = results[engine]
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.fullmatch(first_line, result.stdout.splitlines()[0])
    assert ("expanded into its" in result.stdout) == (engine == "own")
    read = figure(result.stdout, "read_snm_v")
    assert abs(read - signoff_snm) < 1e-3 and 0.3 < read < 0.45
    report = project / "runs" / f"bench-cell6t-snm-tt-{engine}-nominal-1.8v-27c"
    assert (report / "results.csv").read_text().splitlines()[0] == result.stdout.splitlines()[0]
    assert json.loads((report / "results.json").read_text())["engine"] == result.stdout.splitlines()[0][8:]


@pytest.fixture(scope="module")
def drv_fs(tmp_path_factory):
    """DRV of mismatch samples 1 and 2 at fs through each engine and signoff sim (which runs 2 or more)."""
    from ligret import engine
    project = project_copy(tmp_path_factory.mktemp("drv"))
    engines = ("own", "cace") if engine.cace_status()[0] is not None else ("own",)
    results = {name: ligret("bench", "cell6t", "drv", "--corner", "fs", "--mc", "2", "--engine", name,
                            cwd=project) for name in engines}
    out = tmp_path_factory.mktemp("signoff-drv")
    signoff = subprocess.run(["signoff", "sim", "signoff/cell6t.toml", "drv", "--corner", "fs", "--schematic",
                              "--samples", "2", "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True,
                             text=True, timeout=900)
    assert signoff.returncode == 0, signoff.stdout + signoff.stderr
    signoff_drv = []
    for sample in (1, 2):
        log = (out / "spec" / "drv" / f"fs_sample_{sample}" / "run.log").read_text()
        signoff_drv.append(float(re.search(r"^drv_v = (\S+)", log, re.MULTILINE).group(1)))
    return project, results, signoff_drv


@pytest.mark.parametrize("engine", ["own", "cace"])
def test_drv_samples_through_each_engine_are_signoffs(drv_fs, engine):
    project, results, signoff_drv = drv_fs
    if engine == "cace":
        cace_or_fail()
    # The two samples differ, so a swapped or repeated seed would show.
    assert abs(signoff_drv[0] - signoff_drv[1]) > 0.01
    result = results[engine]
    assert result.returncode == 0, result.stdout + result.stderr
    rows = list(csv.DictReader((project / "runs" / f"bench-cell6t-drv-fs-{engine}-mc2-seed1-1.8v-27c" /
                                "results.csv").open().readlines()[1:]))
    assert [(row["sample"], row["ngspice_seed"], row["error"]) for row in rows] == [("1", "1", ""), ("2", "2", "")]
    for row, expected in zip(rows, signoff_drv):
        assert abs(float(row["drv_v"]) - expected) < 5e-3, (engine, row["sample"], row["drv_v"], expected)


def test_cace_runs_two_corners_in_one_run_and_keeps_them_apart(tmp_path):
    cace_or_fail()
    project = project_copy(tmp_path)
    results = {engine: ligret("bench", "cell6t", "wm", "--corner", "ss", "ff", "--engine", engine, "--jobs", "1",
                              cwd=project) for engine in ("cace", "own")}
    margins = {}
    for engine, result in results.items():
        assert result.returncode == 0, result.stdout + result.stderr
        margins[engine] = {corner: float(re.search(rf"^write_margin_v = (\S+) V at {corner},", result.stdout,
                                                   re.MULTILINE).group(1)) for corner in ("ss", "ff")}
    # ss and ff differ by tens of mV, so a corner swapped between runs shows.
    assert abs(margins["own"]["ss"] - margins["own"]["ff"]) > 0.02
    for corner in ("ss", "ff"):
        assert abs(margins["cace"][corner] - margins["own"][corner]) < 1e-3
    runs = list((project / "build" / "runs").glob("bench-cell6t-wm-ss+ff-cace-*/worker-1/group-1/project/runs/RUN_*"))
    assert len(runs) == 1
