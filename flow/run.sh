#!/usr/bin/env bash
# jb_ctrl through the kit's stock OpenROAD flow, then its figures.
#   bash flow/run.sh        (from the project root, or anywhere)
# Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` afresh in
# build/flow (platform sky130hd, logic/jb_ctrl.sv, flow/constraint.sdc), then
# opens the routed 6_final.odb in openroad (flow/sta.tcl) and prints:
#   violations = N            detailed-routing DRC violations (the flow's
#                             5_route_drc.rpt) + antenna nets (check_antennas
#                             on 6_final.odb) + unrouted signal nets
#   setup_slack_slow_ns = x   worst setup slack, ss 1.60 V at 100 C and -40 C
#   hold_slack_slow_ns = x    worst hold slack, same two libraries
#   setup_slack_fast_ns = x   worst setup slack, ff 1.95 V -40 C
#   hold_slack_fast_ns = x    worst hold slack, same library
# each corner timed alone with the flow's extracted parasitics (6_final.spef,
# the platform's RC rules) and the SDC's 5% derate, clocks propagated.
# Writes only under build/flow. Exits non-zero when the flow fails or a figure
# cannot be read; the figures themselves are judged by signoff.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || fail "$tool is not on this machine"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT has no sky130_fd_sc_hd"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_libs=("$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib")
fast_libs=("$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib")
for f in "${slow_libs[@]}" "${fast_libs[@]}" logic/jb_ctrl.sv flow/config.mk flow/constraint.sdc flow/dont_touch.tcl flow/sta.tcl; do
  [ -r "$f" ] || fail "$f is missing"
done

# The block has five cells: two cores are plenty, and the machine is shared.
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
echo "flow: make -f \$FLOW_HOME/Makefile in build/flow, NUM_CORES=$cores (log build/flow/flow.log)"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES="$cores" > flow.log 2>&1); then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (build/flow/flow.log)"
fi

results=$work/results/sky130hd/jb_ctrl/base
reports=$work/reports/sky130hd/jb_ctrl/base
odb=$results/6_final.odb
spef=$results/6_final.spef
drc=$reports/5_route_drc.rpt
for f in "$odb" "$spef" "$drc" "$results/6_final.gds"; do
  [ -f "$f" ] || fail "the flow left no ${f#$root/}"
done

# Detailed-routing DRC: one 'violation type:' line per violation. The
# router's own count in its metrics must agree.
drc_count=$(grep -c 'violation type:' "$drc" || true)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' \
           "$work/logs/sky130hd/jb_ctrl/base/5_2_route.json" 2>/dev/null | head -n 1)
[ -n "$metric" ] || fail "no detailedroute__route__drc_errors in the route step's metrics"
[ "$metric" = "$drc_count" ] || fail "5_route_drc.rpt lists $drc_count violations, the router's metrics $metric"

# One openroad session: antenna and unrouted nets on the final layout.
run_sta() {  # $1: log name; JB_LIB in the environment
  local log=$work/sta_$1.log
  if ! JB_ODB=$odb JB_SPEF=$spef JB_SDC=$root/flow/constraint.sdc \
       openroad -no_init -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "openroad failed on 6_final.odb (build/flow/sta_$1.log)"
  fi
  # OpenSTA only warns where an SDC line names nothing (and drops it): any
  # warning or error in the read-back means the constraints were not all read
  if grep -i '^\[\?\(warning\|error\)' "$log" >&2; then
    fail "openroad warned on the layout or its constraints (build/flow/sta_$1.log)"
  fi
}
figure() {  # $1: key, $2: log name -> the number after the key, or failure
  local v
  v=$(sed -n "s/^$1 \([-+0-9.eE]*\)\$/\1/p" "$work/sta_$2.log" | tail -n 1)
  [ -n "$v" ] || fail "no '$1' line in build/flow/sta_$2.log"
  echo "$v"
}

JB_LIB= run_sta layout
antenna=$(figure antenna_nets layout)
unrouted=$(figure unrouted_nets layout)

# One openroad session per library corner.
declare -A setup hold
for f in "${slow_libs[@]}" "${fast_libs[@]}"; do
  name=$(basename "$f" .lib); name=${name#sky130_fd_sc_hd__}
  JB_LIB=$f run_sta "$name"
  setup[$name]=$(figure setup_slack_ns "$name")
  hold[$name]=$(figure hold_slack_ns "$name")
  echo "flow: $name setup ${setup[$name]} ns, hold ${hold[$name]} ns"
done

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }

echo "flow: $drc_count routing DRC, $antenna antenna nets, $unrouted unrouted nets"
echo "violations = $((drc_count + antenna + unrouted))"
echo "setup_slack_slow_ns = $(worst "${setup[ss_100C_1v60]}" "${setup[ss_n40C_1v60]}")"
echo "hold_slack_slow_ns = $(worst "${hold[ss_100C_1v60]}" "${hold[ss_n40C_1v60]}")"
echo "setup_slack_fast_ns = ${setup[ff_n40C_1v95]}"
echo "hold_slack_fast_ns = ${hold[ff_n40C_1v95]}"
