"""The rail bench's bank against 65,536 times the leak bench's cell at Vret (second review, R22)."""
import re
import shutil
from pathlib import Path

from test_cli import ligret

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "build" / "cell6t" / "cell6t.ext.spice"


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+) ", text))
    return {name: float(value) for name, value in found.items()}


def test_the_bank_at_vret_draws_65536_cells_of_the_leak_bench(tmp_path):
    project = tmp_path / "project"
    for folder in ("blocks/cell6t", "blocks/stbyrail", "signoff"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "build" / "cell6t").mkdir(parents=True)
    shutil.copy(CELL, project / "build" / "cell6t" / CELL.name)
    leak = ligret("bench", "cell6t", "leak", "--corner", "tt", "--netlist", "extracted", "--engine", "own",
                  cwd=project)
    rail = ligret("bench", "stbyrail", "rail", "--corner", "tt", "--engine", "own", cwd=project)
    assert leak.returncode == 0, leak.stdout + leak.stderr
    assert rail.returncode == 0, rail.stdout + rail.stderr
    cell, bank = figures(leak.stdout), figures(rail.stdout)
    # The leak bench holds the cell and its bit lines at Vret. The rail sits
    # within a few mV of it at tt, which moves the bank's current by about 1%.
    assert abs(bank["vrail_mv"] - 1000 * cell["leak_vret_v"]) < 5
    expected_na = 65536 / 2 * (cell["leak_vret_q0_pa"] + cell["leak_vret_q1_pa"]) / 1000
    assert abs(bank["bank_standby_na"] / expected_na - 1) < 0.03, (bank["bank_standby_na"], expected_na)
