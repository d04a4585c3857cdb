#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# A bench that fails to build or run, or prints no figure, makes the script fail.
run_bench() {
  local top=$1 figure=$2
  if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$root/tb/$top.sv" "$root"/rtl/*.sv \
       > "$work/$top.build.log" 2>&1; then
    echo "$top: compile failed" >&2
    cat "$work/$top.build.log" >&2
    return 1
  fi
  if ! vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1; then
    echo "$top: run failed" >&2
    cat "$work/$top.log" >&2
    return 1
  fi
  local line
  line=$(grep -E "^$figure = [0-9]+$" "$work/$top.log")
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "$top: no single $figure line in its output" >&2
    cat "$work/$top.log" >&2
    return 1
  fi
  echo "$line"
}

status=0
run_bench reset_test reset_unknowns || status=1
run_bench skew_test skew_mismatches || status=1
exit $status
