"""The standby rail's generated schematic, its netlist and the generator's checks of params.tcl."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks" / "stbyrail"
GENERATOR = BLOCK / "xschem" / "make_stbyrail.py"
LEGS = {"RB": ("xb", "VSS", "bias_segments"), "RT": ("VRAIL", "fb", "upper_segments"),
        "RL": ("fb", "VSS", "lower_segments")}


def copy_inputs(folder: Path, **changes) -> Path:
    """The block's inputs under folder, with changes to params.tcl: a value, or None to drop the key."""
    block = folder / "blocks" / "stbyrail"
    (block / "xschem").mkdir(parents=True)
    shutil.copy(GENERATOR, block / "xschem")
    lines = []
    for line in (BLOCK / "params.tcl").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "set" and words[1] in changes:
            if changes[words[1]] is None:
                continue
            line = f"set {words[1]} {changes[words[1]]}"
        lines.append(line)
    (block / "params.tcl").write_text("\n".join(lines) + "\n")
    return block


def generate(block: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(block / "xschem" / "make_stbyrail.py")],
                          capture_output=True, text=True, timeout=60)


def netlist(block: Path, home: Path) -> list:
    """The subcircuit's lines as `make netlists` has xschem write them."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so xschem cannot find the kit's symbols"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home), "PDK": os.environ.get("PDK", "sky130A")}
    rcfile = Path(environment["PDK_ROOT"]) / environment["PDK"] / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set top_subckt 1; set lvs_netlist 1", "-o", str(block / "netlist"),
                    "--netlist_filename", "stbyrail.spice", str(block / "xschem" / "stbyrail.sch")],
                   check=True, capture_output=True, env=environment, timeout=120)
    text = (block / "netlist" / "stbyrail.spice").read_text()
    return text[text.index(".subckt"):text.index(".ends")].splitlines()


def test_the_committed_schematic_and_symbol_are_the_generators():
    spec = importlib.util.spec_from_file_location("make_stbyrail", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    params = module.read_params(BLOCK / "params.tcl")
    assert (BLOCK / "xschem" / "stbyrail.sch").read_text() == module.schematic(params)
    assert (BLOCK / "xschem" / "stbyrail.sym").read_text() == module.symbol()


def test_the_netlist_has_the_segments_and_fingers_of_params(tmp_path):
    counts = {"upper_segments": 5, "lower_segments": 3, "bias_segments": 4, "header_fingers": 3}
    block = copy_inputs(tmp_path, seg_l=500, **counts)
    assert generate(block).returncode == 0
    body = netlist(block, tmp_path / "home")
    assert body[0] == ".subckt stbyrail VDD VSS VRAIL STBY"
    for prefix, (start, end, key) in LEGS.items():
        segments = [line.split() for line in body if re.match(rf"X{prefix}\d+ ", line)]
        assert len(segments) == counts[key], prefix
        ends = [(words[1], words[2]) for words in segments]
        assert ends[0][0] == start and ends[-1][1] == end, prefix
        assert all(ends[index][1] == ends[index + 1][0] for index in range(len(ends) - 1)), prefix
        for words in segments:
            assert words[3:6] == ["VSS", "sky130_fd_pr__res_high_po", "W=0.35"] and "L=500" in words, words
    headers = [line.split() for line in body if re.match(r"XPH\d+ ", line)]
    assert len(headers) == counts["header_fingers"]
    assert all(words[1:6] == ["VRAIL", "h", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"] for words in headers)
    # The kit's symbols write m=1 and mult=1 themselves; nothing else may.
    assert not re.search(r"\b(m|mult)=(?!1\b)", "\n".join(body))


@pytest.mark.parametrize("changes, key", [
    ({"feedback_side": None}, "feedback_side"),
    ({"seg_w": "0.3x5"}, "seg_w"),
    ({"lower_segments": "7.5"}, "lower_segments"),
])
def test_the_generator_fails_with_one_line_on_a_bad_params_file(tmp_path, changes, key):
    block = copy_inputs(tmp_path, **changes)
    result = generate(block)
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1 and key in result.stderr, result.stderr
    assert not (block / "xschem" / "stbyrail.sch").exists()
