#!/bin/sh
# Usage: tb/run_reset.sh [bench.sv]
# Without an argument reset_tb runs on rtl/ (or on $RESET_RTL). A single file holding its own bench
# goes through the same count.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${RESET_RTL:-$root/rtl}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if [ $# -eq 0 ]; then
  set -- -s reset_tb "$rtl"/*.sv "$root/tb/reset_tb.sv"
elif [ ! -f "$1" ]; then
  echo "run_reset: no file $1" >&2
  exit 2
fi

command -v iverilog >/dev/null && command -v vvp >/dev/null || {
  echo "run_reset: iverilog or vvp not found" >&2
  exit 2
}

iverilog -g2012 -I "$root/tb" -o "$work/sim" "$@" || {
  echo "run_reset: compile failed" >&2
  exit 1
}
vvp -n "$work/sim" >"$work/log" 2>&1 || {
  cat "$work/log" >&2
  echo "run_reset: simulation failed" >&2
  exit 1
}

# COUNT
# An output counts once if any of its bits is x or z at any check.
awk '
  $1 == "reset_output" && NF == 3 {
    lines++
    if ($3 !~ /^[01xXzZ]+$/) garbled++
    if ($3 ~ /[xXzZ]/) unknown[$2] = 1
    next
  }
  $1 == "reset_reported" && NF == 2 { expected = $2; seen++ ; next }
  END {
    if (seen != 1 || expected + 0 < 1 || lines != expected || garbled) exit 1
    n = 0
    for (name in unknown) n++
    printf "unknown_outputs = %d\n", n
  }
' "$work/log" || {
  cat "$work/log" >&2
  echo "run_reset: report incomplete" >&2
  exit 1
}
