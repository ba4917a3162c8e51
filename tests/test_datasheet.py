import tomllib
from pathlib import Path

import pytest

from ligret import datasheet

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "blocks" / "cell6t" / "cace" / "cell6t.yaml"
LOCKED = ROOT / "signoff" / "cell6t.limits.toml"
KEYS = ("figure", "min", "max", "unit", "samples", "statistic", "corners", "stretch")


def locked_rows(text):
    rows = {}
    corners = [corner["name"] for corner in tomllib.loads(text)["corner"]]
    for row in tomllib.loads(text)["spec"]:
        rows[row["name"]] = {
            "figure": row["figure"],
            "min": float(row["min"]) if "min" in row else None,
            "max": float(row["max"]) if "max" in row else None,
            "unit": row["unit"],
            "samples": row.get("samples"),
            "statistic": row.get("statistic", "each"),
            "corners": tuple(row.get("corners", corners)),
            "stretch": bool(row.get("stretch", False)),
        }
    return rows


def sheet_rows(sheet):
    rows = {}
    for bench in sheet.benches.values():
        for row in bench.rows:
            assert row.name not in rows, f"row {row.name} twice in the datasheet"
            rows[row.name] = {
                "figure": row.figure, "min": row.min, "max": row.max, "unit": row.unit, "samples": row.samples,
                "statistic": row.statistic, "corners": row.corners or bench.corners, "stretch": row.stretch,
            }
    return rows


def differences(sheet, locked_text):
    """Every way the datasheet's rows differ from the locked rows."""
    locked, own = locked_rows(locked_text), sheet_rows(sheet)
    found = [f"{name}: not in the datasheet" for name in locked if name not in own]
    found += [f"{name}: not a locked row" for name in own if name not in locked]
    for name in locked.keys() & own.keys():
        found += [f"{name}: {key} {own[name][key]!r} against {locked[name][key]!r}"
                  for key in KEYS if own[name][key] != locked[name][key]]
    # CACE's own spec entries judge with the strictest locked row on the figure.
    for bench in sheet.benches.values():
        spec = sheet.raw["parameters"][bench.name].get("spec", {})
        for figure, entry in spec.items():
            # A bench of another tool (CACE's magic_area) names its result in its own way.
            figures = {f"{bench.name}.{figure}"} if bench.tool == "ngspice" else {row.figure for row in bench.rows}
            for key, side in (("minimum", "min"), ("maximum", "max")):
                if key not in entry:
                    continue
                limits = [row[side] for row in locked.values() if not row["stretch"] and row[side] is not None
                          and row["figure"] in figures]
                strictest = (max if side == "min" else min)(limits) if limits else None
                if entry[key]["value"] != strictest:
                    found.append(f"spec {bench.name}.{figure}: {key} {entry[key]['value']!r} against {strictest!r}")
    return found


def parsed(text, tmp_path):
    path = tmp_path / "cell6t.yaml"
    path.write_text(text)
    return datasheet.parse(path, "cell6t")


def test_the_datasheet_rows_are_the_locked_rows():
    sheet = datasheet.parse(SHEET, "cell6t")
    assert set(sheet.benches) == {"snm", "ncurve", "hold", "wm", "leak", "leaksweep", "drv", "area"}
    assert differences(sheet, LOCKED.read_text()) == []


@pytest.mark.parametrize(
    "old, new, difference",
    [
        ("{name: read_snm_guard, figure: snm.read_snm_v, min: 0.25,", "{name: read_snm_guard, figure: snm.read_snm_v, min: 0.24,",
         "read_snm_guard: min 0.24 against 0.25"),
        ("{name: drv, figure: drv.drv_v, max: 0.50,", "{name: drv, figure: drv.drv_v, max: 0.51,",
         "drv: max 0.51 against 0.5"),
        ("{name: area, figure: cell6t.area_um2, max: 12,", "{name: area, figure: cell6t.area_um2, max: 12.01,",
         "area: max 12.01 against 12.0"),
        ("samples: 40, statistic: 3sigma}", "samples: 39, statistic: 3sigma}", "drv: samples 39 against 40"),
        ("max: 100, unit: pA, corners: [tt]}", "max: 100, unit: pA}", "leakage: corners"),
        ("- {name: leak_ratio, figure: leak.ratio_vret, min: 5, unit: x, corners: [tt], stretch: true}\n", "",
         "leak_ratio: not in the datasheet"),
        ("{name: write_margin,", "{name: write_margin_low,", "write_margin_low: not a locked row"),
        ("        minimum:\n          value: 0.25", "        minimum:\n          value: 0.12", "spec snm.read_snm_v"),
        ("        maximum:\n          value: 0.50", "        maximum:\n          value: 0.35", "spec drv.drv_v"),
    ],
    ids=["guard-just-below", "drv-just-above", "area-just-above", "samples", "corners", "missing-row", "extra-row",
         "cace-spec-guard", "cace-spec-stretch"],
)
def test_a_datasheet_limit_that_differs_is_found(tmp_path, old, new, difference):
    text = SHEET.read_text()
    assert old in text
    found = differences(parsed(text.replace(old, new), tmp_path), LOCKED.read_text())
    assert any(difference in line for line in found), found


def test_garbled_yaml_fails_with_its_line(tmp_path):
    text = SHEET.read_text().replace("  snm: &snm_tool\n", "  snm: &snm_tool\n  [\n", 1)
    with pytest.raises(datasheet.DatasheetError, match="not readable YAML at line"):
        parsed(text, tmp_path)


def test_a_row_with_a_limit_that_is_not_a_number_fails(tmp_path):
    text = SHEET.read_text().replace("max: 0.50, unit: V", "max: half, unit: V")
    with pytest.raises(datasheet.DatasheetError, match="row drv: max is not a number"):
        parsed(text, tmp_path)


def test_a_missing_testbench_fails_when_its_bench_is_asked_for(tmp_path):
    text = SHEET.read_text().replace("template: tb_wm.sch", "template: tb_nowhere.sch")
    sheet = parsed(text.replace("root: ..", f"root: {SHEET.parent.parent}"), tmp_path)
    sheet.bench("snm")
    with pytest.raises(datasheet.DatasheetError, match="testbench .*tb_nowhere.sch not found"):
        sheet.bench("wm")


def test_an_unknown_bench_and_a_tool_only_cace_runs_fail():
    sheet = datasheet.parse(SHEET, "cell6t")
    with pytest.raises(datasheet.DatasheetError, match="no parameter nobench"):
        sheet.bench("nobench")
    with pytest.raises(datasheet.DatasheetError, match="runs magic_area"):
        sheet.bench("area")


def test_a_row_on_a_figure_the_bench_does_not_give_fails(tmp_path):
    text = SHEET.read_text().replace("figure: wm.write_margin_v", "figure: wm.write_trip_v")
    with pytest.raises(datasheet.DatasheetError, match="wm.write_trip_v, which the bench does not give"):
        parsed(text, tmp_path)


def test_a_datasheet_of_another_block_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="names the block 'cell6t', not 'array16x16'"):
        datasheet.parse(SHEET, "array16x16")


def test_the_array_datasheet_rows_are_the_locked_rows():
    sheet = datasheet.parse(ROOT / "blocks" / "array16x16" / "cace" / "array16x16.yaml", "array16x16")
    assert set(sheet.benches) == {"pattern"}
    assert differences(sheet, (ROOT / "signoff" / "array16x16.limits.toml").read_text()) == []


RAIL_SHEET = ROOT / "blocks" / "stbyrail" / "cace" / "stbyrail.yaml"
RAIL_LOCKED = ROOT / "signoff" / "stbyrail.limits.toml"


def test_the_rail_datasheet_rows_are_the_locked_rows():
    sheet = datasheet.parse(RAIL_SHEET, "stbyrail")
    assert set(sheet.benches) == {"rail", "step"}
    assert differences(sheet, RAIL_LOCKED.read_text()) == []


@pytest.mark.parametrize(
    "old, new, difference",
    [
        ("{name: rail_band, figure: rail.band_mv, min: 0,", "{name: rail_band, figure: rail.band_mv, min: -1,",
         "rail_band: min -1.0 against 0.0"),
        ("{name: standby_ratio, figure: rail.standby_ratio, max: 1.0,",
         "{name: standby_ratio, figure: rail.standby_ratio, max: 1.01,", "standby_ratio: max 1.01 against 1.0"),
        ("max: 20, unit: mV, stretch: true}", "max: 20, unit: mV}", "rail_error: stretch False against True"),
        ("        maximum:\n          value: 1.0", "        maximum:\n          value: 1.5", "spec rail.standby_ratio"),
    ],
    ids=["band-below", "ratio-above", "error-not-stretch", "cace-spec-ratio"],
)
def test_a_rail_datasheet_limit_that_differs_is_found(tmp_path, old, new, difference):
    text = RAIL_SHEET.read_text()
    assert old in text
    path = tmp_path / "stbyrail.yaml"
    path.write_text(text.replace(old, new))
    found = differences(datasheet.parse(path, "stbyrail"), RAIL_LOCKED.read_text())
    assert any(difference in line for line in found), found
