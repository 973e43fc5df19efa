#!/bin/sh
# Icarus tests of sar_ctrl

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${SAR_CTRL_RTL:-$root/rtl/sar_ctrl.sv}
work=$root/build/logic-test
mkdir -p "$work"

passed=0
failed=0

for bench in tb_conversion tb_reset; do
    # Compile the bench with the RTL
    echo "compiling $bench"
    if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "$rtl" \
            "$root/tests/logic/sar_converter.sv" "$root/tests/logic/$bench.sv"; then
        echo "FAIL $bench does not compile"
        failed=$((failed + 1))
        continue
    fi

    # Run it and take its closing count
    echo "running $bench"
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
    summary=$(grep -E "^$bench: [0-9]+ passed, [0-9]+ failed$" "$work/$bench.log" | tail -n 1)
    if [ -z "$summary" ]; then
        echo "FAIL $bench ended without its count"
        failed=$((failed + 1))
        continue
    fi
    passed=$((passed + $(echo "$summary" | sed -E 's/.*: ([0-9]+) passed.*/\1/')))
    failed=$((failed + $(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
