import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "blocks" / "cell6t" / "benches"
CELL = ROOT / "blocks" / "cell6t" / "netlist" / "cell6t.spice"
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"


def corner_lines(corner="tt"):
    lines, inside = [], False
    for line in LIBRARY.read_text().splitlines():
        if line.strip() == f".lib {corner}":
            inside = True
        elif line.strip() == f".endl {corner}":
            break
        elif inside:
            lines.append(line.replace(".include ", f".include {LIBRARY.parent}/"))
    assert lines, f"no .lib {corner} section in {LIBRARY}"
    return lines


def cell_with(extra):
    # The sized cell with extra elements inside, to make its two states unequal.
    text = CELL.read_text()
    return text.replace(".ends", extra + "\n.ends")


def run_bench(bench, cell_text, folder, benches=BENCHES, root=ROOT):
    # signoff gives the project's root as $ROOT, where the leak bench finds Vret.
    body = [line.replace("$ROOT", str(root)) for line in (benches / f"{bench}.sp").read_text().splitlines()[1:]]
    deck = [f"{bench} bench under test", ".param vdd=1.8", ".temp 27", *corner_lines(), ".include cells.spice", *body]
    (folder / "cells.spice").write_text(cell_text)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    # signoff runs decks under the HSPICE behaviour, so the tests do too.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("node, leaky_state", [("Q", "q0"), ("QB", "q1")])
def test_leak_reports_the_worse_state(tmp_path, node, leaky_state):
    # 100 GOhm from a storage node to VDD adds 18 pA while that node stores 0.
    output = run_bench("leak", cell_with(f"Rextra {node} VDD 1e11"), tmp_path)
    q0, q1, worst = (figure(output, f"leak_{name}") for name in ("q0_pa", "q1_pa", "pa"))
    assert None not in (q0, q1, worst), output[-2000:]
    leaky, other = (q0, q1) if leaky_state == "q0" else (q1, q0)
    assert leaky - other == pytest.approx(18.0, abs=1.0)
    assert worst == leaky


def test_leak_gives_no_figure_for_a_lost_state(tmp_path):
    # 1 kOhm from Q to VSS leaves only the stored 0. The held state is still
    # measured, so a deck that did not run cannot pass this case.
    output = run_bench("leak", cell_with("Rshort Q VSS 1e3"), tmp_path)
    assert figure(output, "leak_q0_pa") is not None, output[-2000:]
    assert "leak_q1_pa = lost" in output
    assert "a stored state was lost" in output
    assert figure(output, "leak_pa") is None


def root_with_vret(folder, text):
    (folder / "blocks" / "stbyrail").mkdir(parents=True)
    (folder / "blocks" / "stbyrail" / "vret.spice").write_text(text)
    return folder


@pytest.mark.parametrize("node, leaky_state", [("Q", "q0"), ("QB", "q1")])
def test_leak_at_vret_reports_the_worse_state_and_the_ratio(tmp_path, node, leaky_state):
    # 100 GOhm from a storage node to VDD adds 5 pA at 0.5 V while that node stores 0.
    root = root_with_vret(tmp_path / "root", "* bench test\n.param vret_floor=0.45\n.param vret=0.5\n")
    output = run_bench("leak", cell_with(f"Rextra {node} VDD 1e11"), tmp_path, root=root)
    names = ("leak_vret_v", "leak_vret_q0_pa", "leak_vret_q1_pa", "leak_vret_pa", "leak_pa", "ratio_vret")
    leak = {name: figure(output, name) for name in names}
    assert None not in leak.values(), output[-2000:]
    assert leak["leak_vret_v"] == 0.5
    leaky, other = (leak["leak_vret_q0_pa"], leak["leak_vret_q1_pa"])[:: 1 if leaky_state == "q0" else -1]
    assert leaky - other == pytest.approx(5.0, abs=0.5)
    assert leak["leak_vret_pa"] == leaky
    assert leak["ratio_vret"] == pytest.approx(leak["leak_pa"] / leak["leak_vret_pa"], rel=1e-6)


@pytest.mark.parametrize("vret, held", [(0.15, False), (0.25, True)])
def test_leak_gives_no_ratio_for_a_state_lost_at_vret(tmp_path, vret, held):
    # 100 GOhm from Q to VSS loses the stored 1 below about 0.19 V and keeps it at 1.8 V.
    root = root_with_vret(tmp_path / "root", f".param vret_floor=0.1\n.param vret={vret}\n")
    output = run_bench("leak", cell_with("Rextra Q VSS 1e11"), tmp_path, root=root)
    assert figure(output, "leak_pa") is not None, output[-2000:]
    assert figure(output, "leak_vret_q0_pa") is not None, output[-2000:]
    if held:
        assert figure(output, "leak_vret_q1_pa") is not None
        assert figure(output, "ratio_vret") is not None
    else:
        assert "leak_vret_q1_pa = lost" in output
        assert "a stored state was lost at Vret" in output
        assert figure(output, "leak_vret_pa") is None
        assert figure(output, "ratio_vret") is None


@pytest.mark.parametrize("text", [None, ".param vret_floor=0.43\n", ".param vret_floor=0.43\n.param vret=half\n"],
                         ids=["missing", "no-vret", "garbled"])
def test_leak_fails_without_a_readable_vret(tmp_path, text):
    root = tmp_path / "root"
    if text is None:
        root.mkdir()
    else:
        root_with_vret(root, text)
    output = run_bench("leak", CELL.read_text(), tmp_path, root=root)
    assert re.search(r"(?i)error", output), output[-2000:]
    for name in ("leak_vret_v", "leak_vret_pa", "ratio_vret"):
        assert figure(output, name) is None, output[-2000:]


@pytest.mark.parametrize("node, weak_state", [("Q", "q1"), ("QB", "q0")])
def test_drv_reports_the_worse_state(tmp_path, node, weak_state):
    # 1 GOhm from a storage node to VSS drains that node while it stores 1.
    output = run_bench("drv", cell_with(f"Rextra {node} VSS 1e9"), tmp_path)
    q0, q1, worst = (figure(output, f"drv_{name}") for name in ("q0_v", "q1_v", "v"))
    assert None not in (q0, q1, worst), output[-2000:]
    weak, other = (q0, q1) if weak_state == "q0" else (q1, q0)
    assert weak > other + 0.02
    assert worst == weak
    for kind in ("static", "tran"):
        states = [figure(output, f"drv_{kind}_{state}_v") for state in ("q0", "q1")]
        assert None not in states, output[-2000:]
        assert figure(output, f"drv_{kind}_v") == max(states)


def test_drv_state_takes_the_larger_of_static_and_transient(tmp_path):
    # 30 fF from Q to WL pulls a stored 1 down when WL falls after the write, which
    # only the transient sees. The stored 0 keeps a transient DRV below its static one.
    output = run_bench("drv", cell_with("Cextra Q WL 30f"), tmp_path)
    names = ("static_q0_v", "static_q1_v", "static_v", "tran_q0_v", "tran_q1_v", "tran_v", "q0_v", "q1_v", "v")
    drv = {name: figure(output, f"drv_{name}") for name in names}
    assert None not in drv.values(), output[-2000:]
    assert drv["tran_q1_v"] > drv["static_q1_v"] + 0.1
    assert drv["q1_v"] == drv["tran_q1_v"]
    assert drv["static_q0_v"] > drv["tran_q0_v"] + 0.02
    assert drv["q0_v"] == drv["static_q0_v"]
    for kind in ("static_", "tran_", ""):
        assert drv[f"{kind}v"] == max(drv[f"{kind}q0_v"], drv[f"{kind}q1_v"])


def test_wm_trip_matches_the_transient_writes(tmp_path):
    output = run_bench("wm", CELL.read_text(), tmp_path)
    assert figure(output, "wm_flips_20mv_below") == 1
    assert figure(output, "wm_holds_20mv_above") == 1
    margin = figure(output, "write_margin_v")
    assert margin is not None and 0.2 < margin < 1.2


@pytest.fixture(scope="module")
def drv_at_two_time_steps(tmp_path_factory):
    # A 100 GOhm drain on Q makes the stored 1 the weak state, with a static DRV near 0.19 V.
    cell = cell_with("Rextra Q VSS 1e11")
    original = (BENCHES / "drv.sp").read_text()
    assert "tran 1n $tend 0 1u" in original
    outputs = []
    for step in ("1u", "100n"):
        folder = tmp_path_factory.mktemp(f"drv_step_{step}")
        bench = original.replace("tran 1n $tend 0 1u", f"tran 1n $tend 0 {step}")
        (folder / "drv.sp").write_text(bench)
        outputs.append(run_bench("drv", cell, folder, benches=folder))
    return outputs


@pytest.mark.parametrize(
    "name",
    [
        pytest.param(
            "drv_tran_q1_v",
            marks=pytest.mark.xfail(
                reason="listed miss ligret:drv-timestep in signoff/pending: the transient DRV moves with the time step",
                strict=False,
            ),
        ),
        "drv_q1_v",
    ],
)
def test_drv_does_not_move_with_the_time_step(drv_at_two_time_steps, name):
    drvs = [figure(output, name) for output in drv_at_two_time_steps]
    assert None not in drvs, drv_at_two_time_steps[-1][-2000:]
    assert drvs[0] == pytest.approx(drvs[1], abs=0.01)
