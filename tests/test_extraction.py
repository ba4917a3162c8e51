import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ligret.post import snm
from test_benches import CELL, NUMBER, figure, run_bench
from test_drv_bench import drv_sample

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "cell6t" / "cell6t.ext.spice"
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


@pytest.fixture(scope="module")
def extracted():
    for tool in ("make", "magic"):
        assert shutil.which(tool), f"{tool} not on PATH: the extraction cannot run"
    result = subprocess.run(["make", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def signoff_fs(tmp_path_factory):
    """signoff's own extraction and its run of fs sample 1 (signoff sim runs 2 samples or more)."""
    assert shutil.which("signoff"), "signoff not on PATH: the extraction cannot be compared"
    out = tmp_path_factory.mktemp("signoff_drv_fs")
    result = subprocess.run(["signoff", "sim", "signoff/cell6t.toml", "drv", "--corner", "fs", "--samples", "2",
                             "-j", "2", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    # signoff sim exits 1 where a row misses, as the crossing rows do on 2 samples, and 2 on an error.
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    run = out / "spec" / "drv" / "fs_sample_1"
    assert (run / "run.log").is_file() and (run / "cells.spice").is_file(), result.stdout[-2000:]
    return run


def farads(word):
    match = re.fullmatch(rf"({NUMBER})([afp]?)", word.lower())
    assert match, f"capacitor value {word}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def elements(text):
    """The subcircuit line, the devices and the capacitors of a cell netlist, free of names, case and order."""
    ports, devices, capacitors = None, [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "$")):
            continue
        if words[0].lower() == ".subckt":
            ports = words[1:]
        elif words[0][0] in "xX":
            parameters = sorted((key.lower(), float(value)) for key, value in (word.split("=") for word in words[6:]))
            devices.append(([node.lower() for node in words[1:5]], words[5], parameters))
        elif words[0][0] in "cC":
            pair = tuple(sorted(node.lower() for node in words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + farads(words[3])
    return ports, sorted(devices), capacitors


def test_the_extraction_has_signoffs_devices_and_capacitors(extracted, signoff_fs):
    ports, devices, capacitors = elements(extracted)
    signoff_ports, signoff_devices, signoff_capacitors = elements((signoff_fs / "cells.spice").read_text())
    assert ports == signoff_ports == ["cell6t", "BL", "BLB", "WL", "VDD", "VSS"]
    assert len(devices) == 6 and {model for _, model, _ in devices} == {"sky130_fd_pr__nfet_01v8",
                                                                       "sky130_fd_pr__pfet_01v8"}
    assert devices == signoff_devices
    assert capacitors.keys() == signoff_capacitors.keys() and capacitors
    for pair, value in capacitors.items():
        assert value == pytest.approx(signoff_capacitors[pair], rel=1e-4), pair


def test_read_snm_at_tt_matches_the_schematic(tmp_path, extracted):
    figures = {}
    for name, text in (("schematic", CELL.read_text()), ("extracted", extracted)):
        folder = tmp_path / name
        folder.mkdir()
        output = run_bench("snm", text, folder)
        assert (folder / "snm_read_fwd.dat").is_file(), output[-2000:]
        figures[name] = dict(snm(folder))["read_snm_v"]
    assert abs(figures["extracted"] - figures["schematic"]) < 1e-3, figures


@pytest.fixture(scope="module")
def drv_fs(tmp_path_factory, extracted, signoff_fs):
    output = drv_sample(tmp_path_factory.mktemp("drv_extracted_fs"), extracted)
    signoff_output = (signoff_fs / "run.log").read_text()
    names = ("drv_static_v", "drv_v")
    own = {name: figure(output, name) for name in names}
    theirs = {name: figure(signoff_output, name) for name in names}
    assert None not in own.values(), output[-2000:]
    assert None not in theirs.values(), signoff_output[-2000:]
    return own, theirs


def test_fs_sample_1_static_drv_matches_signoffs(drv_fs):
    own, theirs = drv_fs
    assert abs(own["drv_static_v"] - theirs["drv_static_v"]) < 5e-3, (own, theirs)


class DrvApart(Exception):
    pass


# Only figures that differ are the expected failure, so a run that cannot be judged fails.
@pytest.mark.xfail(
    reason="listed miss ligret:drv-timestep in signoff/pending: this sample's transient DRV moves with the order "
           "of the same 21 capacitors, 0.1533 V, 0.1623 V or 0.1668 V over 12 orders, and the sorted order gives 0.1623 V",
    raises=DrvApart,
    strict=True,
)
def test_fs_sample_1_drv_matches_signoffs(drv_fs):
    own, theirs = drv_fs
    if abs(own["drv_v"] - theirs["drv_v"]) >= 5e-3:
        raise DrvApart(f"drv_v {own['drv_v']} V against signoff's {theirs['drv_v']} V")
