#!/bin/sh
# tools/drift_rtc.sh [-drift] CONFIG BENCH CELL...
# runs a bench with signoff sim on the schematic netlists of the cells with every res_xhigh_po
# rewritten by tools/restore_rtc.tcl (the combined library's temperature coefficients restored),
# at every corner of the configuration. It fails when a rewrite or a run fails, when the bench
# prints nothing, and when signoff sim reports a missed row. With -drift, tools/reduce.tcl
# drifts requires every corner of the configuration to print drift_ppm once and judges each
# against the drift row of signoff/clock4m.limits.toml. Its files go to
# build/drift_rtc/NAME_rtc/, NAME being the configuration file's name.
set -eu
drift=0
if [ "${1:-}" = -drift ]; then
    drift=1
    shift
fi
[ $# -ge 3 ] || { echo "usage: tools/drift_rtc.sh [-drift] CONFIG BENCH CELL..." >&2; exit 1; }
config=$1
bench=$2
shift 2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
[ -f "$config" ] || { echo "drift_rtc: no configuration $config" >&2; exit 1; }
grep -q '^schematic = "build/netlist/{cell}.spice"$' "$config" || {
    echo "drift_rtc: $config does not take its schematics from build/netlist" >&2; exit 1; }

name=$(basename "$config" .toml)_rtc
out=build/drift_rtc/$name
rm -rf "$out"
mkdir -p "$out/netlist"
restored=0
for cell in "$@"; do
    netlist=build/netlist/$cell.spice
    [ -f "$netlist" ] || { echo "drift_rtc: no netlist $netlist (make netlists)" >&2; exit 1; }
    if grep -qi res_xhigh_po "$netlist"; then
        tclsh tools/restore_rtc.tcl "$netlist" "$out/netlist/$cell.spice"
        restored=1
    else
        cp "$netlist" "$out/netlist/$cell.spice"
    fi
done
[ $restored = 1 ] || { echo "drift_rtc: no res_xhigh_po in $*" >&2; exit 1; }

sed "s#^schematic = \"build/netlist/{cell}.spice\"\$#schematic = \"$out/netlist/{cell}.spice\"#" \
    "$config" > "$out/$name.toml"
# signoff sim exits non-zero on a crash and also when a row of the configuration is missed in
# this view; either way the run fails, after its drift figures are judged
sim_status=0
signoff sim "$out/$name.toml" "$bench" --schematic --out "$out/sim" > "$out/sim.log" 2>&1 || sim_status=1
cat "$out/sim.log"
printed=$(grep -c "^$bench [^:]*:" "$out/sim.log" || true)
[ "$printed" -gt 0 ] || { echo "drift_rtc: the bench printed no figures" >&2; exit 1; }

status=0
if [ $drift = 1 ]; then
    tclsh tools/reduce.tcl drifts "$out/sim.log" "$bench" "$config" || status=1
fi
[ $sim_status = 0 ] || { echo "drift_rtc: signoff sim reported a missed row or a failed run" >&2; status=1; }
exit $status
