#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
out="$root/build/synth"
cells="$root/rtl/lapwing_sar_cells.sp"
if [ $# -gt 0 ]; then  # gate netlist alone, into the logic bench's folder
  out="$1"
  cells=""
fi
export TMPDIR=/tmp

for tool in yosys python3; do
  command -v "$tool" >/dev/null || { echo "synth: $tool not found" >&2; exit 1; }
done
[ -f "$liberty" ] || { echo "synth: $liberty not found" >&2; exit 1; }
mkdir -p "$out"

# The clock gate stays a module of its own through mapping, so that abc
# cannot rebuild the gated clock from CLK and PD ahead of some flops. It
# drives every flop with no clock tree here, so it gets the double-drive cell.
yosys -q -l "$out/yosys.log" -p "
  read_liberty -lib $liberty
  read_slang --keep-hierarchy $root/rtl/lapwing_sar.sv --top lapwing_sar
  hierarchy -top lapwing_sar
  setattr -mod -set keep_hierarchy 1 lapwing_sar_clock_gate*
  synth -top lapwing_sar -flatten
  techmap -map $root/rtl/latch_map.v
  dfflibmap -liberty $liberty
  abc -liberty $liberty -dont_use sg13g2_sighold -dont_use *dlygate*
  chtype -map sg13g2_and2_1 sg13g2_and2_2 lapwing_sar_clock_gate*
  setattr -mod -unset keep_hierarchy lapwing_sar_clock_gate*
  flatten
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean
  check -assert
  tee -q -o $out/stat.txt stat -liberty $liberty
  write_verilog -noattr $out/lapwing_sar_gates.v
  splitnets -ports
  write_json $out/lapwing_sar.json
"

[ -n "$cells" ] || exit 0

python3 "$root/rtl/cells_netlist.py" "$out/lapwing_sar.json" "$kit/spice/sg13g2_stdcell.spice" "$cells"
grep -E "cells$" "$out/stat.txt" | head -1
