import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OWN = ROOT / "signoff" / "cell6t.toml"
LOCKED = ROOT / "signoff" / "cell6t.limits.toml"
LIMIT_KEYS = ("figure", "min", "max", "unit", "samples", "statistic", "corners")


def crossing_differences(own_text, locked_text):
    # Each row NAME_crossings repeats the locked row NAME at more conditions, so
    # its figure and limit must be the locked row's.
    locked = {row["name"]: row for row in tomllib.loads(locked_text)["spec"]}
    differences = []
    for row in tomllib.loads(own_text).get("spec", []):
        if not row["name"].endswith("_crossings"):
            continue
        base = locked.get(row["name"].removesuffix("_crossings"))
        if base is None:
            differences.append(f"{row['name']}: no locked row")
            continue
        differences += [
            f"{row['name']}: {key} {row.get(key)!r} against {base.get(key)!r}"
            for key in LIMIT_KEYS
            if row.get(key) != base.get(key)
        ]
    return differences


def test_crossing_rows_carry_the_locked_limits():
    own = OWN.read_text()
    assert "_crossings" in own
    assert crossing_differences(own, LOCKED.read_text()) == []


@pytest.mark.parametrize(
    "old, new, difference",
    [
        ('name = "read_snm_guard_crossings"\nfigure = "snm.read_snm_v"\nmin = 0.25',
         'name = "read_snm_guard_crossings"\nfigure = "snm.read_snm_v"\nmin = 0.24', "min 0.24 against 0.25"),
        ('name = "drv_crossings"\nfigure = "drv.drv_v"\nmax = 0.50',
         'name = "drv_crossings"\nfigure = "drv.drv_v"\nmax = 0.51', "max 0.51 against 0.5"),
        ('name = "drv_crossings"', 'name = "drv_cold_crossings"', "drv_cold_crossings: no locked row"),
        ('samples = 40\nstatistic = "3sigma"\ncorners = ["tt", "ss", "ff", "sf", "fs"]\nat = {temp = [-40, 125], vdd = 1.62}\nabout = "data-retention voltage, mean',
         'samples = 40\nstatistic = "3sigma"\nat = {temp = [-40, 125], vdd = 1.62}\nabout = "data-retention voltage, mean', "corners None"),
    ],
    ids=["guard-just-below", "drv-just-above", "no-locked-row", "typical-corner-only"],
)
def test_a_crossing_row_with_another_limit_is_found(old, new, difference):
    own = OWN.read_text()
    assert old in own
    found = crossing_differences(own.replace(old, new), LOCKED.read_text())
    assert len(found) == 1 and difference in found[0]


def test_a_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossing_differences(OWN.read_text().replace("[[spec]]", "[[spec]", 1), LOCKED.read_text())
