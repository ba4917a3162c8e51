"""The array's lost cells against p(v): the binomial interval and the reading of the runs."""
import csv
import json

import mpmath
import pytest

from ligret import arraypv


# INTERVAL
def test_the_interval_at_no_loss_and_at_every_cell_is_the_closed_form():
    # With no loss the upper end solves (1 - p)^n = 0.025, and with every cell lost the lower end p^n = 0.025.
    assert arraypv.interval(0, 256) == (0.0, pytest.approx(1 - 0.025 ** (1 / 256), rel=1e-9))
    assert arraypv.interval(256, 256) == (pytest.approx(0.025 ** (1 / 256), rel=1e-9), 1.0)


def beta_quantile(a, b, q):
    """The regularised incomplete beta function's inverse by 30-digit bisection, a second calculation."""
    mpmath.mp.dps = 30
    low, high = mpmath.mpf(0), mpmath.mpf(1)
    for _ in range(120):
        middle = (low + high) / 2
        if mpmath.betainc(a, b, 0, middle, regularized=True) < q:
            low = middle
        else:
            high = middle
    return float(low)


@pytest.mark.parametrize("count, total", [(20, 256), (1, 768), (137, 256)])
def test_the_interval_is_the_beta_quantiles_of_clopper_and_pearson(count, total):
    low, high = arraypv.interval(count, total)
    assert low == pytest.approx(beta_quantile(count, total - count + 1, 0.025), rel=1e-9)
    assert high == pytest.approx(beta_quantile(count + 1, total - count, 0.975), rel=1e-9)


@pytest.mark.parametrize("count, total, confidence, message", [
    (257, 256, 0.95, "a count from 0"), (-1, 256, 0.95, "a count from 0"), (0, 0, 0.95, "a count from 0"),
    (True, 256, 0.95, "whole numbers"), (2.5, 256, 0.95, "whole numbers"), (2, 256, 1.0, "between 0 and 1"),
])
def test_a_count_or_confidence_out_of_range_fails(count, total, confidence, message):
    with pytest.raises(arraypv.ArrayPvError, match=message):
        arraypv.interval(count, total, confidence)


@pytest.mark.parametrize("scale, finding", [(1 - 1e-6, "under"), (1 + 1e-6, "inside")])
def test_p_just_past_the_low_end(scale, finding):
    supply = arraypv.Supply(270, 1, 256, 20)
    low, high = arraypv.interval(20, 256)
    assert finding in arraypv.Row(supply, low, high, low * scale, 0.0).finding


@pytest.mark.parametrize("scale, finding", [(1 + 1e-6, "over"), (1 - 1e-6, "inside")])
def test_p_just_past_the_high_end(scale, finding):
    supply = arraypv.Supply(270, 1, 256, 20)
    low, high = arraypv.interval(20, 256)
    assert finding in arraypv.Row(supply, low, high, high * scale, 0.0).finding


# RUNS
def bench_run(folder, supply="270", lost=(3, 5), corner="sf", temperature=27.0, mc=2, error=None, netlist="extracted"):
    folder.mkdir(parents=True)
    results = [{"run": index + 1, "corner": corner, "temperature": temperature, "error": error if index else None,
                "figures": {"cells_lost": value, "cells_lost_read": value // 2, "bit_errors": 2 * value}} for index, value in enumerate(lost)]
    report = {"block": "array16x16", "bench": "pattern", "mc": mc, "at": {"standby_supply": supply} if supply else {},
              "results": results, "netlist": netlist}
    (folder / "results.json").write_text(json.dumps(report))
    return folder


def drv_run(folder, place="sf@27", worst="sf@27", netlist="extracted"):
    folder.mkdir(parents=True)
    floor = {"place": worst, "p": {place: {"260": 0.2, "270": 0.071, "280": 0.021}},
             "counted_drv_above_v": {"260": 0.1, "270": 0.025, "280": 0.0}}
    (folder / "results.json").write_text(json.dumps({"floor": floor, "netlist": netlist}))
    return folder


def test_runs_at_one_supply_add_up(tmp_path):
    folders = [bench_run(tmp_path / "a"), bench_run(tmp_path / "b", lost=(1,)), bench_run(tmp_path / "c", "280", (0, 2))]
    supplies = arraypv.array_runs(folders, "sf", 27.0)
    assert supplies == [arraypv.Supply(270, 3, 768, 9), arraypv.Supply(280, 2, 512, 2)]


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "results.json").unlink(), "no results.json"),
    (lambda folder: (folder / "results.json").write_text("{"), "not readable JSON"),
    (lambda folder: (folder / "results.json").write_text("[]"), "not a report"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, change, message):
    folder = bench_run(tmp_path / "a")
    change(folder)
    with pytest.raises(arraypv.ArrayPvError, match=message):
        arraypv.array_runs([folder], "sf", 27.0)


@pytest.mark.parametrize("options, message", [
    ({"supply": None}, "no whole standby_supply"), ({"supply": "0"}, "Vret's"), ({"mc": None}, "without mismatch"),
    ({"corner": "ss"}, "not sf and 27 C"), ({"temperature": -40.0}, "not sf and 27 C"),
    ({"error": "ngspice error"}, "run 2 failed"), ({"lost": (3, 2.5)}, "no count cells_lost"),
    ({"lost": (3, 257)}, "no count cells_lost"),
])
def test_a_run_that_cannot_count_fails(tmp_path, options, message):
    with pytest.raises(arraypv.ArrayPvError, match=message):
        arraypv.array_runs([bench_run(tmp_path / "a", **options)], "sf", 27.0)


def test_the_drv_run_gives_p_and_the_counted_fraction_of_its_place(tmp_path):
    p, counted = arraypv.cell_pv(drv_run(tmp_path / "d"), "sf@27")
    assert p[270] == 0.071 and counted[270] == 0.025
    with pytest.raises(arraypv.ArrayPvError, match="no p\\(v\\) at ss@27"):
        arraypv.cell_pv(drv_run(tmp_path / "e"), "ss@27")
    with pytest.raises(arraypv.ArrayPvError, match="those of sf@-40"):
        arraypv.cell_pv(drv_run(tmp_path / "f", worst="sf@-40"), "sf@27")


def test_a_supply_the_drv_run_lacks_fails(tmp_path):
    p, counted = arraypv.cell_pv(drv_run(tmp_path / "d"), "sf@27")
    with pytest.raises(arraypv.ArrayPvError, match="no p\\(v\\) at 300 mV"):
        arraypv.compare([arraypv.Supply(300, 1, 256, 1)], p, counted)


def test_the_command_prints_and_writes_the_computed_table(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    bench_run(runs / "b270", "270", (10, 8))
    bench_run(runs / "b260", "260", (60,), mc=1)
    drv_run(runs / "drv")
    monkeypatch.chdir(tmp_path)
    assert arraypv.main(["--drv", "drv", "b270", "b260"]) == 0
    printed = capsys.readouterr().out.splitlines()
    with (runs / "arraypv-sf@27-cells_lost" / "results.csv").open() as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["arraypv"] and rows[1] == arraypv.HEADER
    expected = {"0.260": (1, 256, 60, 0.2, 0.1), "0.270": (2, 512, 18, 0.071, 0.025)}
    for row in rows[2:]:
        runs_count, cells, lost, p, counted = expected[row[0]]
        low, high = arraypv.interval(lost, cells)
        assert [int(row[1]), int(row[2]), int(row[3])] == [runs_count, cells, lost]
        assert [float(value) for value in row[4:9]] == pytest.approx([lost / cells, low, high, p, counted], rel=1e-3)
        assert "  ".join(row) in printed
    assert len(rows) == 4
    # 18 of 512 is 0.035, whose interval lies under 0.071; 60 of 256 holds 0.2.
    assert rows[3][9] == "p(v) over the interval" and rows[2][9] == "p(v) inside"


def test_the_command_fails_in_one_line_on_a_missing_run(tmp_path, monkeypatch, capsys):
    drv_run(tmp_path / "runs" / "drv")
    monkeypatch.chdir(tmp_path)
    assert arraypv.main(["--drv", "drv", "none"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "no results.json" in error[0]


def test_the_cells_with_a_wrong_read_count_apart(tmp_path):
    folders = [bench_run(tmp_path / "a", lost=(7, 4))]
    assert arraypv.array_runs(folders, "sf", 27.0, "cells_lost_read") == [arraypv.Supply(270, 2, 512, 5)]
    with pytest.raises(arraypv.ArrayPvError, match="one of cells_lost, cells_lost_read"):
        arraypv.array_runs(folders, "sf", 27.0, "bit_errors")


@pytest.mark.parametrize("drv, benches, message", [
    ("extracted", ("extracted", "schematic"), "different netlists: extracted in drv, schematic in b2"),
    ("schematic", ("extracted", "extracted"), "different netlists: schematic in drv, extracted in b1"),
    ("extracted", ("extracted", None), "b2/results.json: no netlist"),
    (None, ("extracted",), "drv/results.json: no netlist"),
    ("extracted", ("layout",), "b1/results.json: no netlist"),
])
def test_runs_on_different_or_unnamed_netlists_fail(tmp_path, drv, benches, message):
    folders = [bench_run(tmp_path / f"b{index + 1}", netlist=netlist) for index, netlist in enumerate(benches)]
    with pytest.raises(arraypv.ArrayPvError, match=message):
        arraypv.same_netlist(drv_run(tmp_path / "drv", netlist=drv), folders)


def test_runs_on_one_netlist_name_it(tmp_path, monkeypatch, capsys):
    folders = [bench_run(tmp_path / "runs" / name, netlist="schematic") for name in ("b1", "b2")]
    assert arraypv.same_netlist(drv_run(tmp_path / "runs" / "drv", netlist="schematic"), folders) == "schematic"
    monkeypatch.chdir(tmp_path)
    assert arraypv.main(["--drv", "drv", "b1", "b2"]) == 0
    assert capsys.readouterr().out.splitlines()[0].endswith("at sf@27, schematic netlists")
