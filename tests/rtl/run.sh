#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$root/build/rtl"

if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    echo "iverilog or vvp not found" >&2
    exit 2
fi
mkdir -p "$work"

total_passed=0
total_failed=0

# BENCHES
for bench in aq_cal_tb aq_cal_reset_tb; do
    if ! iverilog -g2012 -Wall -Wno-timescale -I "$root/tests/rtl" -o "$work/$bench.vvp" \
            "$root/tests/rtl/$bench.sv" "$root/rtl/aq_cal.sv"; then
        echo "$bench: compile failed" >&2
        total_failed=$((total_failed + 1))
        continue
    fi
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    status=$?
    grep -v '\$finish called' "$work/$bench.log"

    # A bench that stops without its closing line counts as failed.
    summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.log" | tail -n 1)"
    if [ "$status" -ne 0 ] || [ -z "$summary" ]; then
        echo "$bench: no result (exit $status)" >&2
        total_failed=$((total_failed + 1))
        continue
    fi
    passed="${summary%% passed*}"
    failed="${summary#*, }"
    failed="${failed%% failed}"
    total_passed=$((total_passed + passed))
    total_failed=$((total_failed + failed))
done

echo "$total_passed passed, $total_failed failed"
[ "$total_failed" -eq 0 ]
