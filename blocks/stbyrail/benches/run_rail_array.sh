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
    "$ROOT/build/venv/bin/python" "$BENCHES/make_rail_array.py" "$RUN" "${T_STANDBY:-30m}"
    run_deck rail_cells_short "$core_cells" &
    cells_pid=$!
    run_deck rail_array "$core_array" &
    array_pid=$!
    wait "$cells_pid" "$array_pid"
    echo "finished: $(date -u +%FT%TZ)" >>"$RUN/README.txt"
fi

# The comparison fails (exit 1) when a run failed or printed no figure.
set -o pipefail
"$ROOT/build/venv/bin/python" "$BENCHES/make_rail_array.py" --compare "$RUN" | tee "$RUN/comparison.txt"

