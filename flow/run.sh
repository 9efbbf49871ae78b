#!/usr/bin/env bash
# Controller flow and timing

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
python=build/venv/bin/python

# Work folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow
fi
variant=base
results=$work/results/ihp-sg13g2/sabuf_ctrl/$variant
logs=$work/logs/ihp-sg13g2/sabuf_ctrl/$variant
reports=$work/timing

for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -x "$python" ] || { echo "flow: $python not found, run make venv" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no flow" >&2; exit 1; }

# Fresh start
# make would otherwise keep results from an older configuration, which it doesn't track.
rm -rf "$work"
mkdir -p "$work" "$reports"

# Stock flow, one stage at a time
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      FLOW_VARIANT=$variant NUM_CORES=1 "$stage" > "$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log" >&2
    echo "flow: $stage failed, see $work/$stage.log" >&2
    exit 1
  fi
done

# Routed timing, one corner at a time
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner"
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
      TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
      TIMING_REPORTS=$reports \
      openroad -no_init -no_splash -exit -threads 1 flow/timing.tcl > "$reports/$corner.log" 2>&1; then
    tail -n 30 "$reports/$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
  grep -E "^worst slack" "$reports/$corner.log" | sed "s/^/flow: $corner /" || true
done

# Figures
echo "flow: figures"
"$python" flow/figures.py "$reports" "$logs/5_2_route.json"
