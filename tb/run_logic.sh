#!/usr/bin/env bash
# Command bench "logic": compile and run the two RTL testbenches with Icarus, from the repository root:
# tb_sulpipe_digital (sulpipe_digital alone) and tb_sulpipe_model (the real-number model, ideal parameters
# from tb/ideal_params.txt, on the product's sulpipe_digital). Prints "BENCH: N failures" for each bench
# (its summary and FAIL lines go to stderr) and, as its last line, "failures = N", the sum of both. A bench that cannot compile or run, or that
# ends without its "failures = N" line, fails loudly (message on stderr, exit code 1, no figure).
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"

# run_bench NAME PLUSARGS SOURCES...: compile and run one bench; sets $n to its failure count
run_bench() {
    local name=$1 plusargs=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "run_logic: ERROR: iverilog failed on $name" >&2
        exit 1
    fi
    local rc last
    set +e
    # shellcheck disable=SC2086
    vvp -n "$out/$name.vvp" $plusargs > "$out/$name.log" 2>&1
    rc=$?
    set -e
    last=$(tail -n 1 "$out/$name.log")
    if [ $rc -ne 0 ] || ! [[ "$last" =~ ^failures\ =\ [0-9]+$ ]]; then
        tail -n 30 "$out/$name.log" >&2
        echo "run_logic: ERROR: $name did not run to its end (vvp exit $rc)" >&2
        exit 1
    fi
    grep '^FAIL' "$out/$name.log" | head -n 30 >&2 || true
    grep -v -e '^FAIL' -e '^failures = ' "$out/$name.log" | sed "s/^/$name: /" >&2 || true
    n=${last#failures = }
    echo "$name: $n failures"
}

n=0
run_bench tb_sulpipe_digital "" tb/tb_sulpipe_digital.sv rtl/sulpipe_digital.sv
n_digital=$n
run_bench tb_sulpipe_model "+params=tb/ideal_params.txt" \
    tb/tb_sulpipe_model.sv model/sulpipe_model.sv rtl/sulpipe_digital.sv
n_model=$n
echo "failures = $((n_digital + n_model))"
