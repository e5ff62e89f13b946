#!/usr/bin/env bash
# Loop logic unit tests
set -u

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
passed=0
failed=0
listed=0

# lint every top
for top in veera_loop_logic veera_logic veera_cosim; do
    echo "lint $top"
    sources=("$root"/rtl/*.sv)
    [ "$top" = veera_cosim ] && sources+=("$root/cosim/veera_cosim.sv")
    if verilator --lint-only -Wall --top-module "$top" "${sources[@]}" > "$work/lint.log" 2>&1; then
        echo "PASS lint $top"
        passed=$((passed + 1))
    else
        cat "$work/lint.log"
        echo "FAIL lint $top"
        failed=$((failed + 1))
    fi
done

# run each testbench in Icarus
for bench in tb_accumulator tb_lms tb_tap_table tb_fine_gain tb_offset_loop tb_lock_detect tb_reset tb_reset_logic; do
    echo "run $bench"
    if ! iverilog -g2012 -I "$root/tests/rtl" -o "$work/$bench.vvp" -s "$bench" "$root/tests/rtl/$bench.sv" "$root"/rtl/*.sv \
            2> "$work/$bench.compile.log"; then
        cat "$work/$bench.compile.log"
        echo "FAIL $bench does not compile"
        failed=$((failed + 1))
        continue
    fi
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
    summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.log" | tail -1)"
    if [ -z "$summary" ]; then
        echo "FAIL $bench gave no summary"
        failed=$((failed + 1))
        continue
    fi
    misses="$(grep -E '^[0-9]+ listed misses$' "$work/$bench.log" | tail -1 | awk '{print $1}')"
    listed=$((listed + ${misses:-0}))
    passed=$((passed + $(echo "$summary" | awk '{print $1}')))
    failed=$((failed + $(echo "$summary" | awk '{print $3}')))
done

echo "$passed passed, $failed failed, $listed listed misses (signoff/pending)"
[ "$failed" -eq 0 ]
