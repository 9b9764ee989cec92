#!/usr/bin/env bash
# rail_ctrl through the stock flow on ihp-sg13g2, then worst slack at each library corner and
# the routing violations, as the flow bench's figures.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/flow"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
NUM_CORES="${NUM_CORES:-3}"

for tool in make yosys openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "run_flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no stock flow at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# FLOW
rm -rf "$WORK" && mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$WORK" PROJECT_ROOT="$ROOT" \
     DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES="$NUM_CORES" YOSYS_EXE="$(command -v yosys)" \
     OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" finish > flow.log 2>&1; then
  tail -30 flow.log >&2
  echo "run_flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi
echo "run_flow: stock flow took $(( $(date +%s) - start )) s" >&2

# SIGN-OFF TIMING
RESULTS="$WORK/results/ihp-sg13g2/rail_ctrl/base"
LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for corner in slow fast; do
  case $corner in
    slow) liberty="$LIB/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  LIBERTY="$liberty" RESULTS="$RESULTS" sta -no_init -exit "$ROOT/flow/slack.tcl" > "sta_$corner.log" 2>&1 \
    || { tail -20 "sta_$corner.log" >&2; echo "run_flow: OpenSTA failed at the $corner corner" >&2; exit 1; }
done

REPORTS="$WORK/reports/ihp-sg13g2/rail_ctrl/base"
LOGS="$WORK/logs/ihp-sg13g2/rail_ctrl/base"
PYTHONPATH="$ROOT/python" python3 -m begin_rail.flow_report "$REPORTS/5_route_drc.rpt" "$LOGS/5_2_route.json" \
  sta_slow.log sta_fast.log
