"""The rail drawn by Magic from params.tcl and the schematic's netlist, its size and its DRC count."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from ligret import layout

ROOT = Path(__file__).resolve().parent.parent
RAIL = ROOT / "blocks" / "stbyrail"
SCRIPT = RAIL / "layout" / "stbyrail.tcl"
PARAMS = RAIL / "params.tcl"
NETLIST = RAIL / "netlist" / "stbyrail.spice"
SIZE = re.compile(r"^stbyrail: ([\d.]+) um x ([\d.]+) um$", re.MULTILINE)


def params_with(**changes) -> str:
    text = PARAMS.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^set {key} .*$", f"set {key} {value}", text, flags=re.MULTILINE)
        assert count == 1, key
    return text


def netlist_with(upper: int = 64, lower: int = 26, bias: int = 38, length: str = "1000") -> str:
    """The committed netlist with its three resistor chains rewritten to these counts and segment length."""
    def chain(prefix, word, start, end, count):
        nets = [start, *(f"{word}{index}" for index in range(1, count)), end]
        return [f"X{prefix}{index + 1} {nets[index]} {nets[index + 1]} VSS sky130_fd_pr__res_high_po "
                f"W=0.35 L={length} mult=1 m=1" for index in range(count)]
    kept = [line for line in NETLIST.read_text().splitlines() if not re.match(r"XR[BTL]\d+ ", line)]
    chains = chain("RB", "bias", "xb", "VSS", bias) + chain("RT", "upper", "VRAIL", "fb", upper) \
        + chain("RL", "lower", "fb", "VSS", lower)
    kept = [line.replace(" L=1000 ", f" L={length} ") if "res_high_po" in line else line for line in kept]
    end = kept.index(".ends")
    return "\n".join(kept[:end] + chains + kept[end:]) + "\n"


def draw(folder: Path, params: str | None = None, netlist: str | None = None) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if params is not None:
        (folder / "params.tcl").write_text(params)
        environment["STBYRAIL_PARAMS"] = str(folder / "params.tcl")
    if netlist is not None:
        (folder / "stbyrail.spice").write_text(netlist)
        environment["STBYRAIL_NETLIST"] = str(folder / "stbyrail.spice")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout.magicrc()), str(SCRIPT)],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    return result.stdout


def size_um(log: str) -> tuple[float, float]:
    found = SIZE.findall(log)
    assert len(found) == 1, log[-2000:]
    return float(found[0][0]), float(found[0][1])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    return draw(folder), folder


def test_committed_inputs_give_a_clean_layout(committed):
    log, folder = committed
    assert log.rstrip().endswith("stbyrail: 0 DRC errors"), log[-2000:]
    assert (folder / "stbyrail.gds").stat().st_size > 100_000


def test_odd_leg_counts_as_the_faults_give_are_clean(tmp_path):
    log = draw(tmp_path, netlist=netlist_with(upper=33, lower=13, bias=37))
    assert log.rstrip().endswith("stbyrail: 0 DRC errors"), log[-2000:]


def test_the_height_follows_the_segment_length_and_the_width_the_count(committed, tmp_path):
    width, height = size_um(committed[0])
    # The strips run the field's height: 200 um shorter segments take 200 um off it.
    short = size_um(draw(tmp_path / "short", params_with(seg_l=800), netlist_with(length="800")))
    assert short[1] == pytest.approx(height - 200, abs=0.01)
    assert short[0] == pytest.approx(width, abs=0.01)
    # With 60 more strips the field passes the transistor rows, and the width is
    # the field's right edge (1 um margins, 0.83 um pitch, two empty pitches
    # between the three chains), 3 um to the first trunk, eight trunks at
    # 1.5 um and the 4 um left of the rows where VDD and VSS enter.
    wide = size_um(draw(tmp_path / "wide", netlist=netlist_with(upper=124)))
    strips = 38 + (124 + 26) + 8
    field_right = 1 + (strips - 1 + 2 * 2) * 0.83 + 1
    assert wide[0] == pytest.approx(field_right + 3 + 7 * 1.5 + 0.2 + 4, abs=0.01)
    assert wide[0] > width
    assert wide[1] == pytest.approx(height, abs=0.01)


def without(text: str, word: str) -> str:
    return "\n".join(line for line in text.splitlines() if word not in line) + "\n"


# Each bad input fails with its own message and leaves no GDS.
BAD_INPUTS = {
    "segments too short for the capacitors": (
        lambda: (params_with(seg_l=300), netlist_with(length="300")), "the capacitors reach below the resistor field"),
    "a transistor missing from the netlist": (
        lambda: (None, without(NETLIST.read_text(), "XNC ")), "has no transistor XNC"),
    "a transistor that no row places": (
        lambda: (None, NETLIST.read_text().replace(
            ".ends", "XNX h o VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1\n.ends")), "the rows place"),
    "params without the segment length": (
        lambda: (without(PARAMS.read_text(), "seg_l"), None), "seg_l"),
    "a resistor of another length": (
        lambda: (None, netlist_with().replace("XRT7 upper6 upper7 VSS sky130_fd_pr__res_high_po W=0.35 L=1000",
                                              "XRT7 upper6 upper7 VSS sky130_fd_pr__res_high_po W=0.35 L=999")),
        "XRT7 is not a segment"),
    "a netlist without capacitors": (
        lambda: (None, without(NETLIST.read_text(), "cap_mim")), "no resistor segments or no MIM units"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_a_bad_input_fails_with_its_reason(case, tmp_path):
    make, reason = BAD_INPUTS[case]
    params, netlist = make()
    log = draw(tmp_path, params=params, netlist=netlist)
    assert reason in log
    assert "DRC errors" not in log
    assert not (tmp_path / "stbyrail.gds").exists()
