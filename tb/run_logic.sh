#!/usr/bin/env bash
# Command bench "logic": compile and run the RTL testbench of sulpipe_digital with Icarus, from the
# repository root, and print the bench's "failures = N" line. A bench that cannot compile or run,
# or that ends without that line, fails loudly (message on stderr, exit code 1, no figure).
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"
if ! iverilog -g2012 -Wall -o "$out/tb_sulpipe_digital.vvp" \
        tb/tb_sulpipe_digital.sv rtl/sulpipe_digital.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "run_logic: ERROR: iverilog failed" >&2
    exit 1
fi
set +e
vvp -n "$out/tb_sulpipe_digital.vvp" > "$out/tb.log" 2>&1
rc=$?
set -e
last=$(tail -n 1 "$out/tb.log")
if [ $rc -ne 0 ] || ! [[ "$last" =~ ^failures\ =\ [0-9]+$ ]]; then
    tail -n 30 "$out/tb.log" >&2
    echo "run_logic: ERROR: testbench did not run to its end (vvp exit $rc)" >&2
    exit 1
fi
grep '^FAIL' "$out/tb.log" | head -n 30 >&2 || true
echo "$last"
