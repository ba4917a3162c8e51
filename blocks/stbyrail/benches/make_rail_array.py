"""Writes rail_array.sp and rail_cells_short.sp, the decks of the array-loaded comparison, into a run folder,
and compares their figures once both have run.

python3 make_rail_array.py FOLDER [STANDBY]   (STANDBY a SPICE time, 30m by default)
python3 make_rail_array.py --compare FOLDER
run_rail_array.sh calls both.
"""
import os
import re
import sys
from pathlib import Path

from ligret.engine import expand_libraries

# A difference over either limit at the time point is a finding (design review R21).
LIMIT_MV = 5.0
LIMIT_FRACTION = 0.10
DECKS = ("rail_cells_short", "rail_array")
ROWS = (("t_late_ms", "time point (ms)"), ("entry_ms", "entry into band after STBY (ms)"),
        ("vrail_mv", "rail (mV)"), ("vdd_na", "drawn from VDD (nA)"), ("bank_na", "bank (nA)"),
        ("rail_draw_na", "rail's own draw (nA)"), ("bank_active_na", "bank at VDD before standby (nA)"),
        ("late_min_mv", "rail min, 2nd half entry..point (mV)"),
        ("late_max_mv", "rail max, 2nd half entry..point (mV)"), ("bl_share", "bit lines' share of bank"),
        ("held", "load cells holding their state"), ("cells_set", "load cells written"),
        ("split_min_mv", "least Q-QB split in written sign (mV)"))
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class Failed(Exception):
    pass


def figures(folder: Path) -> tuple[dict, int]:
    """The figures a deck printed, and its run time; a failed run or an unread figure fails."""
    try:
        status = int((folder / "status").read_text())
        seconds = int((folder / "seconds").read_text())
        text = (folder / "ngspice_stdout.out").read_text(errors="replace")
    except (OSError, ValueError) as error:
        raise Failed(f"{folder.name}: no run record ({error})") from error
    if status:
        raise Failed(f"{folder.name}: ngspice exited {status}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in dict(ROWS):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise Failed(f"{folder.name}: unread figure line {line!r}") from error
    missing = [key for key in ("t_late_ms", "vrail_mv", "vdd_na") if key not in found]
    if missing:
        raise Failed(f"{folder.name}: no {', '.join(missing)}")
    return found, seconds


def finding(cells: dict, array: dict) -> bool:
    """Over 5 mV of rail or 10% of the current from VDD between the two loads, in either direction."""
    if cells["t_late_ms"] != array["t_late_ms"]:
        raise Failed(f"the decks' time points differ: {cells['t_late_ms']} and {array['t_late_ms']} ms")
    if cells["vdd_na"] <= 0:
        raise Failed(f"the cells' deck drew {cells['vdd_na']} nA from VDD")
    return (abs(array["vrail_mv"] - cells["vrail_mv"]) > LIMIT_MV
            or abs(array["vdd_na"] - cells["vdd_na"]) > LIMIT_FRACTION * cells["vdd_na"])


def compare(run: Path) -> tuple[list, bool]:
    (cells, cells_s), (array, array_s) = (figures(run / name) for name in DECKS)
    lines = [f"run folder {run}", f"rail_cells_short: {cells_s} s; rail_array: {array_s} s",
             f"{'figure':40s} {'cells':>12s} {'array':>12s} {'array-cells':>12s} {'rel':>8s}"]
    for key, label in ROWS:
        a, c = array.get(key), cells.get(key)
        shown_a = "-" if a is None else f"{a:12.6g}"
        shown_c = "n/a" if key == "bl_share" else "-" if c is None else f"{c:12.6g}"
        difference = relative = ""
        if a is not None and c is not None and key not in ("bl_share", "cells_set", "held"):
            difference = f"{a - c:12.6g}"
            relative = f"{100 * (a - c) / c:7.1f}%" if c else ""
        lines.append(f"{label:40s} {shown_c:>12s} {shown_a:>12s} {difference:>12s} {relative:>8s}")
    rail = array["vrail_mv"] - cells["vrail_mv"]
    current = array["vdd_na"] - cells["vdd_na"]
    found = finding(cells, array)
    lines.append(f"rail differs by {rail:+.3f} mV, drawn VDD current by {current:+.3f} nA "
                 f"({100 * current / cells['vdd_na']:+.2f}%)")
    lines.append(f"FINDING: over {LIMIT_MV:g} mV or {LIMIT_FRACTION:.0%}" if found
                 else f"no finding: within {LIMIT_MV:g} mV and {LIMIT_FRACTION:.0%}")
    return lines, found

T_STANDBY = "STANDBY_PLACEHOLDER"

LIB = """* MODELS
* The tt section of the kit's combined library, expanded into its includes by
* ligret's own engine (expand_libraries), which loads faster than the .lib line.
.lib LIBRARY_PLACEHOLDER tt
.temp 27
.param vdd=1.8

* THE RAIL, VRET AND THE LOAD'S NETLIST
* ngspice reads environment variables in include paths. run_rail_array.sh sets
* ROOT to the project's root and RAIL_NETLIST to the rail's netlist (by default
* blocks/stbyrail/netlist/stbyrail.spice, later the extracted rail).
.include $RAIL_NETLIST
.include $ROOT/blocks/stbyrail/vret.spice
"""

SEQUENCE = f"""* SEQUENCE: the rail bench's (100 us active, standby, 300 us active again) with
* a 30 ms standby instead of 100 ms, the same in both decks. At tt, 27 C, 1.8 V the
* rail falls from VDD on the bank's leakage and the ladder and enters its band some
* 19 to 21 ms after STBY rises, then settles within about 3 ms (at 30 and 100 ms
* rail.sp's circuit gives the same rail and draw to 0.01 mV and 0.001 nA). A standby
* of a few ms would leave the rail above 1.3 V. run_rail_array.sh's T_STANDBY
* overrides it.
.param t_on=100u
.param t_standby={T_STANDBY}
.param t_off={{t_on+t_standby}}
.param t_end={{t_off+300u}}
* The rail bench's options. KLU solves the array's 1,536 devices faster than
* the default solver, and both decks use it so that they differ in the load only.
.option gmin=1e-15 method=trap
.option klu
.csparam t_on={{t_on}}
.csparam t_off={{t_off}}
.csparam t_end={{t_end}}
.csparam vret={{vret}}
.csparam vret_floor={{vret_floor}}
.csparam copies={{copies}}
"""

COMMON_CONTROL_HEAD = """.control
* The step is capped at 2 us, as rail.sp caps it at tt, 27 C, where the bank's
* active current lies under 0.5 uA.
tran 10u $&t_end 0 2u
let upper = 2 * vret - vret_floor
let rail = v(vrail)
let during = (time ge t_on) * (time le t_off)
* ENTRY INTO THE BAND, as rail.sp takes it
let inside = during * (rail le upper)
let candidates = time * inside + 1e9 * (1 - inside)
let t_entry = vecmin(candidates)
let entry_ms = 1000 * (t_entry - t_on)
* THE TIME POINT: 1 us before the end of standby, as rail.sp's t_late
let t_active = t_on - 1u
let t_late = t_off - 1u
let t_late_ms = 1000 * t_late
meas tran iv_active find i(vvdd) at=$&t_active
meas tran iv_late find i(vvdd) at=$&t_late
meas tran vrail_late find v(vrail) at=$&t_late
* the rail over the second half of the time from entry to the time point
let late = (time ge (t_entry + (t_late - t_entry) / 2)) * (time le t_late)
let late_max_mv = 1000 * vecmax(rail * late)
let late_min_mv = 1000 * vecmin(rail * late + 10 * (1 - late))
"""

COMMON_CONTROL_TAIL = """let vrail_mv = 1000 * vrail_late
let vdd_na = -1e9 * iv_late
let rail_draw_na = vdd_na - bank_na
let bank_active_na = 1e9 * bank_active
echo "t_late_ms = $&t_late_ms"
echo "entry_ms = $&entry_ms"
echo "vrail_mv = $&vrail_mv"
echo "vdd_na = $&vdd_na"
echo "bank_na = $&bank_na"
echo "rail_draw_na = $&rail_draw_na"
echo "bank_active_na = $&bank_active_na"
echo "late_min_mv = $&late_min_mv"
echo "late_max_mv = $&late_max_mv"
echo "bl_share = $&bl_share"
echo "held = $&held"
echo "cells_set = $&cells_set"
echo "split_min_mv = $&split_min_mv"
.endc
"""


def held_lines(cells):
    """cells: list of (q node, qb node, q_high). The least split Q-QB in the written
    sign over the whole run, and the count of cells that keep it above 0."""
    lines = ["* STATES: each cell's split in its written sign, least over the whole run",
             "let held = 0", "let split_min = 10"]
    for q, qb, high in cells:
        one, zero = (q, qb) if high else (qb, q)
        lines.append(f"let m = vecmin(v({one}) - v({zero}))")
        lines.append("let held = held + (m gt 0)")
        lines.append("let split_min = split_min + (m - split_min) * (m lt split_min)")
    lines.append(f"let cells_set = {len(cells)}")
    lines.append("let split_min_mv = 1000 * split_min")
    return "\n".join(lines) + "\n"


def array_deck():
    cells, ic = [], []
    for r in range(16):
        for c in range(16):
            high = (r + c) % 2 == 0
            q, qb = f"xarr.xr{r}c{c}_q", f"xarr.xr{r}c{c}_qb"
            cells.append((q, qb, high))
            ic.append(f".ic v({q})={{{'vdd' if high else '0'}}} v({qb})={{{'0' if high else 'vdd'}}}")
    wl = " ".join(["0"] * 16)
    bl = " ".join(["arrbl"] * 32)
    text = f"""* rail_array: the standby rail loaded by the extracted 16x16 array, mirrored to 65,536 cells.
* A one-off comparison outside CI, written for design review R21 (third round,
* doc/design_review.rst): "the array-loaded run is made once outside CI and compared at
* one point" against the rail bench's bank of two mirrored cells (rail_cells_short.sp).
* Run both with blocks/stbyrail/benches/run_rail_array.sh. Not a signoff deck.
*
* The array's VDD pin and all 32 bit lines are tied to the rail (as R22 ties the load
* cell's bit lines), through two zero-volt sense sources, and the word lines are at 0 V.
* Two F sources copy each sensed current 255 more times, so the rail carries 256 arrays,
* 65,536 cells, with both the current and the capacitance of the array scaled. An F
* source's current flows from its first node through it to its second, so each draws
* (copies - 1) times the array's current out of VRAIL into ground, as rail.sp's fbank do.
* The array holds a checkerboard, set by .ic: cell rRcC holds a one (Q at VDD) where
* R + C is even, so 128 ones and 128 zeros. The flat extraction names the storage nodes
* xrRcC_Q and xrRcC_QB (labelled in the array's top cell, review R16).

{LIB}.include $ROOT/build/array16x16/array16x16.ext.spice

* CIRCUIT
.param copies=256
xdut vdd 0 vrail stby stbyrail
vvdd vdd 0 dc {{vdd}}
vstby stby 0 pwl(0 0 {{t_on}} 0 {{t_on+1u}} {{vdd}} {{t_off}} {{vdd}} {{t_off+1u}} 0)
vsvdd vrail arrvdd dc 0
vsbl vrail arrbl dc 0
* ports WL0..WL15 BL0..BL15 BLB0..BLB15 VDD VSS
xarr {wl}
+ {bl}
+ arrvdd 0 array16x16
farrvdd vrail 0 vsvdd {{copies-1}}
farrbl vrail 0 vsbl {{copies-1}}

{SEQUENCE}
* WRITTEN STATE: the checkerboard, and the rail at VDD, as rail.sp sets its load cells
.ic v(vrail)={{vdd}}
""" + "\n".join(ic) + "\n\n" + COMMON_CONTROL_HEAD + """meas tran isvdd_active find i(vsvdd) at=$&t_active
meas tran isbl_active find i(vsbl) at=$&t_active
meas tran isvdd_late find i(vsvdd) at=$&t_late
meas tran isbl_late find i(vsbl) at=$&t_late
* the bank: the array's whole current, VDD pin plus bit lines, times the copies
let bank_active = (isvdd_active + isbl_active) * copies
let bank_na = 1e9 * (isvdd_late + isbl_late) * copies
let bl_share = isbl_late / (isvdd_late + isbl_late)
""" + held_lines(cells) + COMMON_CONTROL_TAIL + "\n.end\n"
    return text


def cells_deck():
    cells = [("xload0.q", "xload0.qb", False), ("xload1.q", "xload1.qb", True)]
    text = f"""* rail_cells_short: the rail bench's circuit (rail.sp, from tb_rail.sch) with a short standby.
* A one-off comparison outside CI, written for design review R21 (third round,
* doc/design_review.rst), as the cell-loaded half of the comparison with rail_array.sp.
* Run both with blocks/stbyrail/benches/run_rail_array.sh. Not a signoff deck; rail.sp
* stays the bench of record.
*
* The circuit is rail.sp's: two extracted cells, one per state, each with its VDD pin
* and both bit lines on the rail through a sense source, and each whole current mirrored
* cells/2 - 1 more times by an F source, so the bank is 65,536 cells. Models, options,
* step cap and the time point are those of rail_array.sp.

{LIB}.include $ROOT/build/cell6t/cell6t.ext.spice

* CIRCUIT (rail.sp's)
.param cells=65536
.param copies={{cells/2}}
xdut vdd 0 vrail stby stbyrail
vvdd vdd 0 dc {{vdd}}
vstby stby 0 pwl(0 0 {{t_on}} 0 {{t_on+1u}} {{vdd}} {{t_off}} {{vdd}} {{t_off+1u}} 0)
vsense0 vrail bank0 dc 0
vsense1 vrail bank1 dc 0
xload0 bank0 bank0 0 bank0 0 cell6t
xload1 bank1 bank1 0 bank1 0 cell6t
fbank0 vrail 0 vsense0 {{cells/2-1}}
fbank1 vrail 0 vsense1 {{cells/2-1}}

{SEQUENCE}
* WRITTEN STATE: rail.sp's
.ic v(xload0.q)=0 v(xload0.qb)={{vdd}} v(xload1.q)={{vdd}} v(xload1.qb)=0 v(vrail)={{vdd}}

""" + COMMON_CONTROL_HEAD + """meas tran i0_active find i(vsense0) at=$&t_active
meas tran i1_active find i(vsense1) at=$&t_active
meas tran i0_late find i(vsense0) at=$&t_late
meas tran i1_late find i(vsense1) at=$&t_late
* the bank: each state's cell current times cells/2, as rail.sp's bank_standby
let bank_active = (i0_active + i1_active) * copies
let bank_na = 1e9 * (i0_late + i1_late) * copies
* the bit lines' share is not sensed apart in this circuit
let bl_share = -1
""" + held_lines(cells) + COMMON_CONTROL_TAIL + "\n.end\n"
    return text


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--compare":
        try:
            report, _ = compare(Path(sys.argv[2]))
        except Failed as error:
            sys.exit(f"NO COMPARISON: {error}")
        print("\n".join(report))
        sys.exit(0)
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: make_rail_array.py FOLDER [STANDBY]")
    folder = Path(sys.argv[1])
    standby = sys.argv[2] if len(sys.argv) == 3 else "30m"
    note = "* Generated by blocks/stbyrail/benches/make_rail_array.py; do not edit.\n"
    library = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" \
        / "sky130.lib.spice"
    for name, deck in (("rail_array", array_deck()), ("rail_cells_short", cells_deck())):
        text, _ = expand_libraries(deck.replace(T_STANDBY, standby).replace("LIBRARY_PLACEHOLDER", str(library)))
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / f"{name}.sp").write_text(note + text)
