#!/usr/bin/env bash
# SAR logic through the stock OpenROAD flow

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$(mkdir -p "${SIGNOFF_DIR:-$ROOT/build/flow}" && cd "${SIGNOFF_DIR:-$ROOT/build/flow}" && pwd)
RUN=$OUT/run
RESULTS=$RUN/results/ihp-sg13g2/sar_logic/base
LIBERTY_DIR=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}/platforms/ihp-sg13g2/lib
NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp

say() { echo "run_flow: $*" >&2; }

# Check the tools and the kit
for tool in make openroad yosys klayout python3; do
  command -v $tool > /dev/null || { say "$tool is not on PATH"; exit 1; }
done
for stem in slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C; do
  test -f "$LIBERTY_DIR/sg13g2_stdcell_$stem.lib" || { say "no $stem Liberty in $LIBERTY_DIR"; exit 1; }
done

# Collect the RTL, with the start-up search where it exists
verilog=$ROOT/rtl/sar_control.sv
if [ -f "$ROOT/rtl/startup_search.sv" ]; then
  verilog="$verilog $ROOT/rtl/startup_search.sv"
fi
say "RTL: $verilog"

# Run the flow from synthesis to the final report in a clean run folder
rm -rf "$RUN" "$OUT/reports"
mkdir -p "$RUN" "$OUT/reports"
: > "$OUT/flow.log"
say "flow in $RUN on $NUM_CORES cores, log in $OUT/flow.log"
status=0
/usr/bin/time -f "%e %U %S" -o "$OUT/flow.time" \
  make -C "$RUN" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_DIR="$ROOT/flow" \
  WORK_HOME="$RUN" VERILOG_FILES="$verilog" NUM_CORES="$NUM_CORES" > "$OUT/flow.log" 2>&1 &
flow=$!
tail --pid=$flow -n +1 -f "$OUT/flow.log" | grep --line-buffered -E "^Running .*, stage " | sed -u "s/^/run_flow: /" >&2 &
wait $flow || status=$?
wait
if [ $status -ne 0 ]; then
  tail -n 40 "$OUT/flow.log" >&2
  say "the flow failed with status $status"
  exit 1
fi
read -r wall user system < "$OUT/flow.time"
say "flow wall $wall s"
say "flow CPU $(python3 -c "print(f'{$user + $system:.1f}')") s"

# Count violations and time each corner on the routed block
say "checking rules, antennas and connections"
env RESULTS="$RESULTS" REPORT="$OUT/reports/route.rpt" \
  openroad -no_init -exit "$ROOT/flow/route_report.tcl" > "$OUT/reports/route.log" 2>&1 \
  || { tail -n 20 "$OUT/reports/route.log" >&2; say "the route check failed"; exit 1; }

for corner in slow fast typical; do
  case $corner in
    slow) stem=slow_1p08V_125C; activity= ;;
    fast) stem=fast_1p32V_m40C; activity= ;;
    typical) stem=typ_1p20V_25C; activity=0.5 ;;
  esac
  say "timing${activity:+ and power} at the $corner corner"
  env RESULTS="$RESULTS" LIBERTY="$LIBERTY_DIR/sg13g2_stdcell_$stem.lib" SDC="$ROOT/flow/sar_logic.sdc" \
    REPORT="$OUT/reports/$corner.rpt" ${activity:+ACTIVITY=$activity} \
    openroad -no_init -exit "$ROOT/flow/corner_report.tcl" > "$OUT/reports/$corner.log" 2>&1 \
    || { tail -n 20 "$OUT/reports/$corner.log" >&2; say "the $corner report failed"; exit 1; }
done

# Read the figures
python3 "$ROOT/flow/read_reports.py" "$OUT/reports"
