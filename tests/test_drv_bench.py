import re
import shutil
import subprocess

import pytest

from test_benches import BENCHES, CELL, NUMBER, corner_lines, figure

VDD = 1.8
MARGIN = 0.02
READ_SPLIT = 0.1
# The plain transient's maximum step. At 5 ns and 2 ns the reads of this sample
# were the same.
PLAIN_STEP = "10n"

PLAIN = """\
plain standby of a stored {state} at {level} V, fs sample 1
.param vdd={vdd} vstandby={level}
.temp 27
{corner}
.option seed=1
.option gmin=1e-15
.include cells.spice
xdut bl blb wl vcell 0 cell6t
* Written at 1.8 V, down to the standby level in 1 us, 1 ms there, back in 1 us.
vsup vcell 0 pwl({supply})
vbl bldrive 0 pwl({bl})
vblb blbdrive 0 pwl({blb})
* The bit lines follow the supply until the precharge lets go 100 ns after the
* ramp up. The word line reads 10 ns later for 20 ns.
vprecharge precharge 0 pwl(0 1 1.0022m 1 1.0022002m 0)
sbl bldrive bl precharge 0 precharge
sblb blbdrive blb precharge 0 precharge
vwl wl 0 pwl(0 0 10n 0 10.2n {{vdd}} 40n {{vdd}} 40.2n 0 1.00221m 0 1.0022102m {{vdd}} 1.00223m {{vdd}} 1.0022302m 0)
cbl bl 0 20f
cblb blb 0 20f
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e15
.tran 1n 1.00226m 0 {step}
.meas tran q_written find v(xdut.q) at=90n
.meas tran qb_written find v(xdut.qb) at=90n
.meas tran bl_read find v(bl) at=1.002225m
.meas tran blb_read find v(blb) at=1.002225m
.meas tran q_after find v(xdut.q) at=1.002255m
.meas tran qb_after find v(xdut.qb) at=1.002255m
.end
"""
SUPPLY = "0 {vdd} 100n {vdd} 1.1u {vstandby} 1.0011m {vstandby} 1.0021m {vdd}"
# The line that writes the 0 falls to 0 V around the word-line pulse.
WRITING = "0 {vdd} 5n {vdd} 5.2n 0 45n 0 45.2n {vdd} 100n {vdd} 1.1u {vstandby} 1.0011m {vstandby} 1.0021m {vdd}"
MEASURES = ("q_written", "qb_written", "bl_read", "blb_read", "q_after", "qb_after")


def run(folder, text, cell_text=None):
    assert shutil.which("ngspice"), "ngspice not on PATH: the drv bench cases cannot run"
    (folder / "cells.spice").write_text(CELL.read_text() if cell_text is None else cell_text)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    return output


def drv_sample(folder, cell_text=None):
    """The committed drv deck on signoff's fs sample 1, of the schematic cell unless another is given."""
    body = (BENCHES / "drv.sp").read_text().splitlines()[1:]
    header = ["drv bench, fs sample 1", f".param vdd={VDD}", ".temp 27", *corner_lines("fs_mm"), ".option seed=1",
              ".include cells.spice"]
    return run(folder, "\n".join(header + body) + "\n", cell_text)


@pytest.fixture(scope="module")
def bench_sample(tmp_path_factory):
    output = drv_sample(tmp_path_factory.mktemp("drv_fs_sample_1"))
    drv = {name: figure(output, f"drv_{name}") for name in ("q0_v", "q1_v", "v")}
    assert None not in drv.values(), output[-2000:]
    state = 0 if drv["q0_v"] >= drv["q1_v"] else 1
    return drv["v"], state


def plain_standby(folder, state, level):
    """The reads of one plain standby: split in the stored sense at the read and after it."""
    bl, blb = (WRITING, SUPPLY) if state == 0 else (SUPPLY, WRITING)
    text = PLAIN.format(state=state, level=f"{level:.6f}", vdd=VDD, corner="\n".join(corner_lines("fs_mm")),
                        supply=SUPPLY, bl=bl, blb=blb, step=PLAIN_STEP)
    output = run(folder, text)
    values = dict(re.findall(rf"^({'|'.join(MEASURES)})\s*=\s*({NUMBER})\s*$", output, re.MULTILINE))
    assert len(values) == len(MEASURES), output[-2000:]
    values = {name: float(value) for name, value in values.items()}
    sense = 1 if state == 1 else -1
    written = sense * (values["q_written"] - values["qb_written"])
    assert written > 0.9 * VDD, f"state {state} was not written: {values}"
    read = sense * (values["bl_read"] - values["blb_read"])
    after = sense * (values["q_after"] - values["qb_after"])
    return read, after


def kept(read, after):
    return read >= READ_SPLIT and after > 0


@pytest.mark.parametrize("state", [0, 1])
def test_a_plain_standby_above_the_drv_keeps_both_states(tmp_path, bench_sample, state):
    drv, _ = bench_sample
    read, after = plain_standby(tmp_path, state, drv + MARGIN)
    assert kept(read, after), (drv, state, read, after)


class KeptBelowTheDrv(Exception):
    pass


# Only the kept state is the expected failure, so a run that cannot be judged fails.
@pytest.mark.xfail(
    reason="listed miss ligret:drv-timestep in signoff/pending: the bench's transient sets this sample's DRV "
           "(drv_tran_q1_v) from a flip on the ramp up that a plain transient at 10 ns steps does not show",
    raises=KeptBelowTheDrv,
    strict=True,
)
def test_a_plain_standby_below_the_drv_loses_the_state_that_sets_it(tmp_path, bench_sample):
    drv, state = bench_sample
    read, after = plain_standby(tmp_path, state, drv - MARGIN)
    if kept(read, after):
        raise KeptBelowTheDrv(f"state {state} kept at {drv - MARGIN:.6f} V: read split {read:.4f} V, after {after:.4f} V")
