#!/usr/bin/env bash
# One-off comparison outside CI (design review R21, third round): the standby rail loaded by
# the extracted 16x16 array mirrored to 65,536 cells (rail_array.sp) against the rail bench's
# bank of two mirrored cells (rail_cells_short.sp), at tt, 27 C, 1.8 V, at one time point
# 1 us before the end of a short standby. make_rail_array.py writes both decks into the run
# folder. Not part of CI or signoff.
#
#   blocks/stbyrail/benches/run_rail_array.sh
#   RAIL_NETLIST=build/stbyrail/stbyrail.ext.spice RUN=runs/rail-array-load-tt-extracted \
#       blocks/stbyrail/benches/run_rail_array.sh
#
# RAIL_NETLIST  the rail's netlist (default blocks/stbyrail/netlist/stbyrail.spice); its
#               subcircuit must be `stbyrail` with ports VDD VSS VRAIL STBY in that order
# RUN           the run folder (default runs/rail-array-load-tt)
# T_STANDBY     the standby, as a SPICE number (default 30m)
# CORES         cores for the two ngspice runs, one each (default 5,6)
# TABLE_ONLY    1 to print the table of the runs already in RUN without running them
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../../.." && pwd)
RAIL_NETLIST=${RAIL_NETLIST:-blocks/stbyrail/netlist/stbyrail.spice}
RUN=${RUN:-runs/rail-array-load-tt}
CORES=${CORES:-5,6}
BENCHES=$ROOT/blocks/stbyrail/benches
cd "$ROOT"

case $RAIL_NETLIST in /*) ;; *) RAIL_NETLIST=$ROOT/$RAIL_NETLIST ;; esac
[ -f "$RAIL_NETLIST" ] || { echo "no rail netlist $RAIL_NETLIST" >&2; exit 1; }
# Both decks instance the rail by position, so an extraction must keep the schematic's ports.
ports=$(awk 'BEGIN{IGNORECASE=1} /^\.subckt[ \t]+stbyrail[ \t]/{on=1; line=$0; next}
             on && /^\+/{sub(/^\+/, ""); line=line " " $0; next} on{print line; exit}' "$RAIL_NETLIST" \
        | awk '{for (i = 3; i <= NF; i++) if ($i !~ /=/) printf "%s ", toupper($i)}')
[ "$ports" = "VDD VSS VRAIL STBY " ] || {
    echo "$RAIL_NETLIST: subckt stbyrail has ports '${ports}', not VDD VSS VRAIL STBY" >&2; exit 1; }
for need in build/cell6t/cell6t.ext.spice build/array16x16/array16x16.ext.spice; do
    [ -f "$need" ] || { echo "no $need (make extract)" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 1; }

mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
IFS=, read -r core_cells core_array <<<"$CORES"
core_array=${core_array:-$core_cells}
# The runs read the rail's netlist from a copy in the run folder, so that the record
# holds the netlist that ran even when the source changes later.
[ -n "${TABLE_ONLY:-}" ] || {
    cp "$RAIL_NETLIST" "$RUN/rail_netlist.spice"
    echo "rail netlist: $RAIL_NETLIST (copied to rail_netlist.spice)"
    echo "commit: $(git -C "$ROOT" rev-parse HEAD 2>/dev/null || echo unknown)"
    echo "uncommitted changes under blocks/stbyrail and build inputs:"
    git -C "$ROOT" status --short -- blocks/stbyrail 2>/dev/null | sed 's/^/  /'
    echo "sha256 of the inputs:"
    (cd "$ROOT" && sha256sum "$RUN/rail_netlist.spice" build/cell6t/cell6t.ext.spice \
        build/array16x16/array16x16.ext.spice blocks/stbyrail/vret.spice | sed 's/^/  /')
    echo "ngspice: $(ngspice --version 2>/dev/null | grep -m1 -o 'ngspice-[0-9.]*')"
    echo "started: $(date -u +%FT%TZ)"
} >"$RUN/README.txt"
RAIL_NETLIST=$RUN/rail_netlist.spice

run_deck() {  # deck core
    local name=$1 core=$2 folder=$RUN/$1
    mkdir -p "$folder"
    # The rail bench's ngspice settings, one thread, as ligret's run folder has them.
    { cat "$ROOT/blocks/stbyrail/cace/spiceinit"; echo "set num_threads=1"; } >"$folder/.spiceinit"
    local start=$SECONDS status=0
    (cd "$folder" && ROOT=$ROOT RAIL_NETLIST=$RAIL_NETLIST OMP_NUM_THREADS=1 \
        taskset -c "$core" ngspice -b "$name.sp" >ngspice_stdout.out 2>ngspice_stderr.out) || status=$?
    echo "$((SECONDS - start))" >"$folder/seconds"
    echo "$status" >"$folder/status"
}

# TABLE_ONLY=1 prints the table of the runs already in RUN.
if [ -z "${TABLE_ONLY:-}" ]; then
    python3 "$BENCHES/make_rail_array.py" "$RUN" "${T_STANDBY:-30m}"
    run_deck rail_cells_short "$core_cells" &
    cells_pid=$!
    run_deck rail_array "$core_array" &
    array_pid=$!
    wait "$cells_pid" "$array_pid"
    echo "finished: $(date -u +%FT%TZ)" >>"$RUN/README.txt"
fi

python3 - "$RUN" <<'EOF' | tee "$RUN/comparison.txt"
import re, sys
from pathlib import Path

run = Path(sys.argv[1])
rows = [("t_late_ms", "time point (ms)"), ("entry_ms", "entry into band after STBY (ms)"),
        ("vrail_mv", "rail (mV)"), ("vdd_na", "drawn from VDD (nA)"), ("bank_na", "bank (nA)"),
        ("rail_draw_na", "rail's own draw (nA)"), ("bank_active_na", "bank at VDD before standby (nA)"),
        ("late_min_mv", "rail min, 2nd half entry..point (mV)"),
        ("late_max_mv", "rail max, 2nd half entry..point (mV)"), ("bl_share", "bit lines' share of bank"),
        ("held", "load cells holding their state"), ("cells_set", "load cells written"),
        ("split_min_mv", "least Q-QB split in written sign (mV)")]

def figures(name):
    folder = run / name
    text = (folder / "ngspice_stdout.out").read_text(errors="replace")
    found = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}
    return found, int((folder / "status").read_text()), int((folder / "seconds").read_text())

cells, cs, ct = figures("rail_cells_short")
array, as_, at = figures("rail_array")
print(f"run folder {run}")
print(f"rail_cells_short: ngspice status {cs}, {ct} s; rail_array: ngspice status {as_}, {at} s")
print(f"{'figure':40s} {'cells':>12s} {'array':>12s} {'array-cells':>12s} {'rel':>8s}")
for key, label in rows:
    a, c = array.get(key), cells.get(key)
    fa = "-" if a is None else f"{a:12.6g}"
    fc = "-" if c is None else f"{c:12.6g}"
    diff = rel = ""
    if key == "bl_share":
        fc = f"{'n/a':>12s}"  # the cell bench senses VDD pin and bit lines together
    if a is not None and c is not None and key not in ("bl_share", "cells_set", "held"):
        diff = f"{a - c:12.6g}"
        rel = f"{100 * (a - c) / c:7.1f}%" if c else ""
    print(f"{label:40s} {fc:>12s} {fa:>12s} {diff:>12s} {rel:>8s}")
missing = [k for k in ("vrail_mv", "vdd_na") if k not in cells or k not in array]
if missing or cs or as_:
    print("NO COMPARISON: a run failed or printed no figures")
    sys.exit(1)
dv = array["vrail_mv"] - cells["vrail_mv"]
di = array["vdd_na"] - cells["vdd_na"]
finding = abs(dv) > 5 or abs(di) > 0.10 * abs(cells["vdd_na"])
print(f"rail differs by {dv:+.2f} mV, drawn VDD current by {di:+.2f} nA ({100 * di / cells['vdd_na']:+.1f}%)")
print("FINDING: over 5 mV or 10%" if finding else "no finding: within 5 mV and 10%")
EOF
