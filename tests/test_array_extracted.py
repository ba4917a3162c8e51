"""The array's own extraction, and the pattern bench on it, against signoff's at tt."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ligret import bench, engine
from test_extraction import elements

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "array16x16" / "array16x16.ext.spice"
LIGRET = Path(sys.executable).parent / "ligret"
FIGURE = re.compile(r"^(\w+) = (\S+)", re.MULTILINE)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """make extract, then the pattern bench at tt on that netlist and signoff's run of it, side by side."""
    for tool in ("make", "magic", "signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} not on PATH: the extracted array cannot be compared"
    made = subprocess.run(["make", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    folder = tmp_path_factory.mktemp("array_extracted")
    project = folder / "project"
    for part in ("blocks", "signoff"):
        shutil.copytree(ROOT / part, project / part)
    (project / "build" / "array16x16").mkdir(parents=True)
    shutil.copy(EXTRACTED, project / "build" / "array16x16")
    out = folder / "signoff"
    signoff = subprocess.Popen(["signoff", "sim", "signoff/array16x16.toml", "pattern", "--corner", "tt",
                                "--samples", "0", "-j", "1", "--out", str(out)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    own = subprocess.Popen([str(LIGRET), "bench", "array16x16", "pattern", "--corner", "tt", "--netlist", "extracted",
                            "--jobs", "1"], cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           env={**os.environ})
    own_output, _ = own.communicate(timeout=900)
    signoff_output, _ = signoff.communicate(timeout=900)
    assert own.returncode == 0, own_output[-3000:]
    # signoff sim exits 1 where a row misses and 2 on an error.
    assert signoff.returncode in (0, 1), signoff_output[-3000:]
    return {"own": own_output, "signoff": out, "project": project}


def test_the_array_extraction_has_signoffs_ports_devices_and_capacitors(runs):
    # Magic continues the subcircuit line on lines that begin with +.
    ports, devices, capacitors = elements(EXTRACTED.read_text().replace("\n+", " "))
    signoff_ports, signoff_devices, signoff_capacitors = elements(
        (runs["signoff"] / "netlists" / "array16x16.spice").read_text().replace("\n+", " "))
    assert ports == signoff_ports and ports[:3] == ["array16x16", "WL0", "WL1"] and ports[-2:] == ["VDD", "VSS"]
    assert len(devices) == 6 * 256 and devices == signoff_devices
    assert signoff_capacitors and signoff_capacitors.keys() <= capacitors.keys()
    for pair, value in capacitors.items():
        assert value == pytest.approx(signoff_capacitors.get(pair, 0.0), rel=1e-4, abs=1e-21), pair


def test_the_pattern_bench_on_the_extracted_array_gives_signoffs_figures(runs):
    assert "netlist: extracted" in runs["own"]
    own = {name: float(value) for name, value in FIGURE.findall(runs["own"])}
    signoff = {name: float(value) for name, value in
               FIGURE.findall((runs["signoff"] / "spec" / "pattern" / "tt" / "post.log").read_text())}
    assert own.keys() == signoff.keys() and "read_split_min_mv" in own, (own, signoff)
    for name, value in own.items():
        assert value == pytest.approx(signoff[name], abs=0.05), name
    assert own["bits_checked"] == 1024 and own["bit_errors"] == 0
    report = runs["project"] / "runs" / "bench-array16x16-pattern-tt-extracted-own-nominal-1.8v-27c" / "report.txt"
    assert report.is_file()


def test_a_flat_netlist_takes_the_probes_named_by_the_top_cells_labels():
    deck = ".nodeset v(xdut.xr0c0.q)=0.48 v(xdut.xr15c15.qb)=0\nlet q = v(xdut.q)\nwrdata a v(bl0) v(xdutx.a.b)\n"
    assert engine.flat_probes(deck) == (".nodeset v(xdut.xr0c0_q)=0.48 v(xdut.xr15c15_qb)=0\nlet q = v(xdut.q)\n"
                                        "wrdata a v(bl0) v(xdutx.a.b)\n")


def test_the_run_of_an_extracted_netlist_says_so_in_its_name():
    request = bench.Request("array16x16", "pattern", ("sf",), "own", 3, 1, None, None, 1, ("standby_supply=270",),
                            "extracted")
    assert bench.run_id(request, "own", 1.8, 27) == \
        "bench-array16x16-pattern-sf-extracted-own-mc3-seed1-1.8v-27c-standby_supply=270"
    schematic = bench.Request("array16x16", "pattern", ("sf",), "own", 3, 1, None, None, 1, ("standby_supply=270",))
    assert bench.run_id(schematic, "own", 1.8, 27) == "bench-array16x16-pattern-sf-own-mc3-seed1-1.8v-27c-standby_supply=270"


def test_the_netlist_option_takes_the_built_extraction_on_the_own_engine_alone(tmp_path):
    assert bench.netlist_cell(tmp_path, "array16x16", "schematic", "cace") is None
    for netlist, engine, message in (("layout", None, "--netlist layout: schematic or extracted"),
                                      ("extracted", "cace", "own engine: CACE extracts the layout itself"),
                                      ("extracted", None, "no build/array16x16/array16x16.ext.spice")):
        with pytest.raises(bench.BadInput, match=message):
            bench.netlist_cell(tmp_path, "array16x16", netlist, engine)
    built = tmp_path / "build" / "array16x16" / "array16x16.ext.spice"
    built.parent.mkdir(parents=True)
    built.write_text(".subckt array16x16\n.ends\n")
    assert bench.netlist_cell(tmp_path, "array16x16", "extracted", "own") == built
