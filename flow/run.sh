#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work="${SIGNOFF_DIR:-$root/build/flow}"

for tool in make yosys openroad python3 signoff; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# A fresh run every time, so that no stage is skipped on an old result
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# DECISION ARRIVAL
# The SDC counts the comparator's resolve time at ss_cold as simulated, so the
# comparator bench runs first, through signoff for the kit's corner.
if ! (cd "$root" && signoff sim signoff/lapwing.toml comparator --corner ss_cold -j 1 \
    --out "$work/comparator") >"$work/comparator.log" 2>&1; then
  tail -n 20 "$work/comparator.log" >&2
  echo "flow: comparator bench failed, see $work/comparator.log" >&2
  exit 1
fi
LAPWING_RESOLVE_NS="$(python3 "$root/lapwing/resolve_time.py" "$work/comparator")"
export LAPWING_RESOLVE_NS

# One core, and the stock Makefile where it lies. Every output goes to $work.
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/lapwing/flow_report.py" "$work"
