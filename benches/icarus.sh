#!/usr/bin/env bash
# Icarus logic benches
set -uo pipefail

bench="${1:-}"
case "$bench" in
  agc)
    sources=(benches/agc_tb.sv benches/agc_detector.sv rtl/napdb_agc.sv)
    figure=failures ;;
  agc_reset)
    sources=(benches/agc_reset_tb.sv rtl/napdb_agc.sv)
    figure=unknown ;;
  *)
    echo "usage: $0 agc|agc_reset" >&2
    exit 2 ;;
esac

out="${SIGNOFF_DIR:-build/icarus/$bench}"
mkdir -p "$out"

# compile the bench
echo "$bench: compiling ${sources[*]}"
if ! iverilog -g2012 -Wall -s "${bench}_tb" -o "$out/$bench.vvp" "${sources[@]}" 2>"$out/compile.log"; then
  cat "$out/compile.log" >&2
  echo "$bench: compile failed" >&2
  exit 1
fi
cat "$out/compile.log" >&2

# run it
echo "$bench: running $out/$bench.vvp"
vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1
status=$?
cat "$out/$bench.log"
if [ "$status" -ne 0 ]; then
  echo "$bench: vvp exited with $status" >&2
  exit 1
fi

# A run that printed its figure more than once, or none, has not finished cleanly.
count=$(grep -Ec "^$figure = [0-9]+$" "$out/$bench.log")
if [ "$count" -ne 1 ]; then
  echo "$bench: expected one line '$figure = N', found $count" >&2
  exit 1
fi
