#!/usr/bin/env bash
# The logic's benches in Icarus, on the RTL and on the synthesised netlist.
#   bash logic/run_bench.sh        (from the project root, or anywhere)
# Builds build/logic/jb_ctrl.v first (make logic, which does nothing when it
# is up to date), then compiles and runs, each against the kit's functional
# cell models (-DFUNCTIONAL -DUNIT_DELAY=#1):
#   logic/tb_jb_ctrl.sv        self-checking bench around logic/jb_model.sv
#   logic/tb_jb_ctrl_reset.sv  power-up test: outputs X or Z
# on logic/jb_ctrl.sv (RTL) and on build/logic/jb_ctrl.v (netlist), and prints
#   failures = N          failed checks, RTL and netlist together
#   unknown_outputs = N   outputs found unknown, RTL and netlist together
# Writes only under build/logic/sim. Exits non-zero when a bench cannot be
# built or run or prints no figure; the figures are judged by signoff.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

fail() { echo "logic/run_bench.sh: $*" >&2; exit 1; }

for tool in make iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not on this machine"
done
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" logic/jb_ctrl.sv \
         logic/jb_model.sv logic/tb_jb_ctrl.sv logic/tb_jb_ctrl_reset.sv; do
  [ -r "$f" ] || fail "$f is missing"
done

sim=$root/build/logic/sim
mkdir -p "$sim"
make logic > "$sim/make.log" 2>&1 || { tail -n 20 "$sim/make.log" >&2; fail "make logic failed"; }
[ -r build/logic/jb_ctrl.v ] || fail "make logic left no build/logic/jb_ctrl.v"

# run BENCH VIEW SOURCE FIGURE -> the figure's value, or failure
run() {
  local bench=$1 view=$2 src=$3 key=$4 log=$sim/$1_$2.log value
  shift 4
  if ! iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -o "$sim/${bench}_$view.vvp" \
        "logic/$bench.sv" "$@" "$src" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
        > "$sim/${bench}_${view}.compile.log" 2>&1; then
    cat "$sim/${bench}_${view}.compile.log" >&2
    fail "$bench did not compile on the $view"
  fi
  if ! vvp -n "$sim/${bench}_$view.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$bench did not run to its end on the $view (build/logic/sim/${bench}_$view.log)"
  fi
  value=$(sed -n "s/^$key = \([0-9][0-9]*\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] \
    || fail "$bench printed no single '$key' on the $view (build/logic/sim/${bench}_$view.log)"
  echo "$value"
}

total_fail=0
total_unknown=0
for view in rtl netlist; do
  case $view in
    rtl) src=logic/jb_ctrl.sv ;;
    netlist) src=build/logic/jb_ctrl.v ;;
  esac
  n=$(run tb_jb_ctrl "$view" "$src" failures logic/jb_model.sv)
  u=$(run tb_jb_ctrl_reset "$view" "$src" unknown_outputs)
  # the benches' own notes (first failures, regulation figures), tagged
  cat "$sim/tb_jb_ctrl_$view.log" "$sim/tb_jb_ctrl_reset_$view.log" \
    | sed -n -e "s/^logic: /logic: $view: /p" -e "s/^\(FAIL\|UNKNOWN\) /logic: $view: \1 /p"
  echo "logic: $view: $n failed checks, $u unknown outputs"
  total_fail=$((total_fail + n))
  total_unknown=$((total_unknown + u))
done

echo "failures = $total_fail"
echo "unknown_outputs = $total_unknown"
