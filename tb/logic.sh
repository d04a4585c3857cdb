#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic_bench}
params=${LOGIC_PARAMS:-model/params/tt.txt}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# BUILD
# The Verilated logic is rebuilt from this tree's rtl/ into a fresh folder, so a patched copy is what runs.
rm -rf "$out/model"
if ! make -s model MODEL_BUILD="$out/model" > "$out/build.log" 2>&1; then
  echo "logic: build failed" >&2
  tail -40 "$out/build.log" >&2
  exit 1
fi

# MODEL BENCH
if ! "$out/model/logic_bench" "$params" > "$out/logic_bench.log" 2>&1; then
  echo "logic: logic_bench did not run to the end" >&2
  grep -v -E '^(failures|cases) = ' "$out/logic_bench.log" >&2
  exit 1
fi
grep -v -E '^(failures|cases) = ' "$out/logic_bench.log" >&2
bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic_bench.log")
bench_cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out/logic_bench.log")
if [ -z "$bench_failures" ] || [ -z "$bench_cases" ]; then
  echo "logic: logic_bench printed no failures or cases" >&2
  exit 1
fi

# ICARUS RESET AND SKEW TESTS
if ! bash tb/icarus.sh > "$out/icarus.log" 2> "$out/icarus.err"; then
  echo "logic: tb/icarus.sh failed" >&2
  cat "$out/icarus.log" "$out/icarus.err" >&2
  exit 1
fi
reset_unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/icarus.log")
skew_mismatches=$(sed -n 's/^skew_mismatches = \([0-9][0-9]*\)$/\1/p' "$out/icarus.log")
if [ -z "$reset_unknowns" ] || [ -z "$skew_mismatches" ]; then
  echo "logic: tb/icarus.sh printed no reset_unknowns or skew_mismatches" >&2
  exit 1
fi

# FIGURES
skew_failed=$(( skew_mismatches > 0 ? 1 : 0 ))
echo "failures = $(( bench_failures + skew_failed ))"
echo "cases = $(( bench_cases + 1 ))"
echo "reset_unknowns = $reset_unknowns"
echo "skew_mismatches = $skew_mismatches"
