"""The array's generated schematic and its netlist."""
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "blocks" / "array16x16" / "xschem"
NETLIST = ROOT / "blocks" / "array16x16" / "netlist" / "array16x16.spice"


def generator():
    spec = importlib.util.spec_from_file_location("make_array16x16", XSCHEM / "make_array16x16.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_committed_schematic_and_symbol_are_the_generators():
    module = generator()
    assert (XSCHEM / "array16x16.sch").read_text() == module.schematic()
    assert (XSCHEM / "array16x16.sym").read_text() == module.symbol()


def test_the_netlist_holds_each_cell_once_on_its_row_and_column():
    text = NETLIST.read_text()
    body = text[text.index(".subckt array16x16"):text.index(".ends")]
    instances = re.findall(r"^(x\S+) (.*) cell6t$", body, re.MULTILINE)
    assert len(instances) == 256
    found = {name: nets.split() for name, nets in instances}
    for row in range(16):
        for column in range(16):
            assert found[f"xr{row}c{column}"] == [f"BL{column}", f"BLB{column}", f"WL{row}", "VDD", "VSS"]
    assert not re.search(r"\bm\s*=", body)
    # The cell's own subcircuit follows, so that LVS and the benches see no black box.
    assert re.search(r"^\.subckt cell6t BL BLB WL VDD VSS", text, re.MULTILINE)


def test_no_committed_view_names_a_folder_of_this_checkout():
    views = [NETLIST, *sorted((ROOT / "blocks").glob("*/benches/*.sp")), *sorted((ROOT / "blocks").glob("*/netlist/*.spice"))]
    for view in views:
        text = view.read_text()
        assert "** sch_path" not in text and "** sym_path" not in text, view
        assert str(ROOT) not in text, view
