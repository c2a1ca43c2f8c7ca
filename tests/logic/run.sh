#!/usr/bin/env bash
# Logic bench of aaf_ctrl: testbench and reset test on the RTL and on the gate netlist
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here=$root/tests/logic
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=${SIGNOFF_DIR:-$root/build/logic}

die() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp awk; do
  command -v "$tool" > /dev/null || die "$tool not found"
done

# an older Icarus may sit further down the PATH
for tool in iverilog vvp; do
  major=$("$tool" -V 2>&1 | sed -n '1s/^Icarus Verilog .*version \([0-9]*\)\..*/\1/p')
  [[ $major =~ ^[0-9]+$ ]] && ((major >= 13)) ||
    die "$(command -v "$tool") is not Icarus Verilog 13 or later"
done

rtl=("$root/rtl/aaf_seq.sv" "$root/rtl/aaf_trim.sv" "$root/rtl/aaf_ctrl.sv")
gate=("$root/build/ctrl/aaf_ctrl.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
bench=("$here/aaf_check.sv" "$here/aaf_analog.sv" "$here/aaf_ctrl_tb.sv")
reset=("$here/aaf_check.sv" "$here/aaf_ctrl_reset_tb.sv")
for file in "${rtl[@]}" "${gate[@]}" "${bench[@]}" "${reset[@]}"; do
  [[ -f $file ]] || die "missing $file"
done

# Icarus skips the specify paths of the kit's models, all with zero delay, and says so for each.
kit_note='sg13g2_stdcell\.v:[0-9]+: sorry: ifnone with an edge-sensitive path is not supported\.$'

total=0

# one testbench on one view, in its own folder
simulate() {
  local view=$1 top=$2
  shift 2
  local dir=$out/$view-$top
  local count

  rm -rf "$dir" && mkdir -p "$dir" || die "cannot make $dir"

  iverilog -g2012 -s "$top" -o "$dir/sim.vvp" "$@" > "$dir/compile.log" 2>&1 ||
    die "$view $top does not compile, see $dir/compile.log"
  if grep -Ev "$kit_note" "$dir/compile.log" | grep -q .; then
    die "$view $top: compiler messages in $dir/compile.log"
  fi

  (cd "$dir" && vvp -N sim.vvp) > "$dir/sim.log" 2>&1 ||
    die "$view $top stopped, see $dir/sim.log"

  # every line a failure or the closing count, which must match them
  count=$(awk -v top="$top" '
    /^FAIL / { fails++; next }
    $1 == "DONE" {
      if (closed++ || NF != 4 || $2 != top || $3 != "failures" || $4 !~ /^[0-9]+$/) bad = 1
      count = $4
      next
    }
    { bad = 1 }
    END {
      if (bad || !closed || count != fails + 0) exit 1
      print count
    }' "$dir/sim.log") || die "$view $top: unreadable log $dir/sim.log"

  grep '^FAIL ' "$dir/sim.log" | head -n 20 | sed "s|^|logic: $view $top: |" >&2
  echo "logic: $view $top, $count failures" >&2
  total=$((total + count))
}

simulate rtl aaf_ctrl_tb "${bench[@]}" "${rtl[@]}"
simulate rtl aaf_ctrl_reset_tb "${reset[@]}" "${rtl[@]}"
simulate gate aaf_ctrl_tb "${bench[@]}" "${gate[@]}"
simulate gate aaf_ctrl_reset_tb "${reset[@]}" "${gate[@]}"

echo "failures = $total"
