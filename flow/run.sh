#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
routed=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
libs=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib
inputs=("$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/tracks.tcl "$root"/flow/fastroute.tcl
        "$root"/rtl/sequencer.sv)

fail() { echo "flow: $*" >&2; exit 1; }

# Abc in synthesis hangs with a long TMPDIR or without TERM.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# The flow does not track its own configuration, so a run older than any input is started again from scratch.
if [[ -e $routed/6_final.odb ]]; then
  for input in "${inputs[@]}"; do
    [[ $input -nt $routed/6_final.odb ]] && { rm -rf "$work"; break; }
  done
fi

# flow
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
for file in "$routed/6_final.odb" "$routed/6_final.spef" "$reports/5_route_drc.rpt"; do
  [[ -e $file ]] || fail "missing $file"
done

# timing at each corner
corner() {
  ROUTED=$routed LIBERTY=$libs/$2 CHECK=$1 SDC=$root/flow/constraint.sdc ANTENNA=$3 \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing_$1.log" 2>&1 \
    || fail "timing.tcl failed for $1, see $work/timing_$1.log"
}
corner setup sg13g2_stdcell_slow_1p08V_125C.lib 1
corner hold sg13g2_stdcell_fast_1p32V_m40C.lib 0

figure() {
  local value
  value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}
setup=$(figure worst_slack_ns "$work/timing_setup.log") || exit 1
hold=$(figure worst_slack_ns "$work/timing_hold.log") || exit 1
antenna=$(figure antenna_nets "$work/timing_setup.log") || exit 1

# The router writes one "violation type" line for each marker it leaves.
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
