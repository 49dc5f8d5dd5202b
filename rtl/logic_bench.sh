#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
benches="$root/tests/logic"
front_end_params="$root/model/lapwing_tt.params"
model="$root/model/lapwing_adc_model.sv"

fail() {
  echo "logic bench: $*" >&2
  exit 1
}

for tool in iverilog vvp yosys python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$front_end_params" ] || fail "$front_end_params not found"
mkdir -p "$out"

# GATE NETLIST
bash "$root/rtl/synth.sh" "$out/synth" || fail "synthesis failed"
gates=("$out/synth/lapwing_sar_gates.v" "$kit/sg13g2_stdcell.v" "$kit/sg13g2_udp.v")

# RUNS
# Each run must end with its own result line, or the bench fails. The
# plusargs go to vvp and may be empty.
result() {
  local name="$1" top="$2" figure="$3" plusargs="$4"
  shift 4
  iverilog -g2012 -s "$top" -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 ||
    fail "$name did not compile, see $out/$name.compile.log"
  vvp -n "$out/$name.vvp" ${plusargs:+"$plusargs"} >"$out/$name.log" 2>&1 || fail "$name crashed, see $out/$name.log"
  local line
  line="$(grep -E "^$figure = [0-9]+$" "$out/$name.log" | tail -1)" || fail "$name gave no result"
  echo "${line##* }"
}

rtl_failures="$(result rtl_bench lapwing_sar_tb failures "+params=$front_end_params" \
  "$root/rtl/lapwing_sar.sv" "$model" "$benches/lapwing_sar_tb.sv")"
gate_failures="$(result gate_bench lapwing_sar_tb failures "+params=$front_end_params" \
  "${gates[@]}" "$model" "$benches/lapwing_sar_tb.sv")"
rtl_unknowns="$(result rtl_reset lapwing_sar_reset_tb reset_unknowns "" "$root/rtl/lapwing_sar.sv" \
  "$benches/lapwing_sar_reset_tb.sv")"
gate_unknowns="$(result gate_reset lapwing_sar_reset_tb reset_unknowns "" "${gates[@]}" \
  "$benches/lapwing_sar_reset_tb.sv")"

# FIGURES
grep -h "^FAIL" "$out/rtl_bench.log" "$out/gate_bench.log" | head -20 | tr '=' ':' || true
echo "failed checks: $rtl_failures in the RTL, $gate_failures in the gate netlist (logs in $out)"
echo "failures = $((rtl_failures + gate_failures))"
echo "reset_unknowns = $((rtl_unknowns + gate_unknowns))"
