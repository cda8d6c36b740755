#!/usr/bin/env bash
# Lint, synthesis and smoke test of the logic, failing on any latch, driver or width warning
set -uo pipefail
cd "$(dirname "$0")"

sources=(tunvik_logic.sv regs.sv sequencer.sv ffe_loop.sv dcc_loop.sv prbs.sv tx_gearbox.sv)
build=../build/rtl
mkdir -p "$build"
status=0

# abc hangs when TMPDIR is long
export TMPDIR=/tmp

# Verilator, where every warning is fatal
if verilator --lint-only -Wall --top-module tunvik_logic "${sources[@]}"; then
    echo "verilator: clean"
else
    echo "verilator: failed" >&2
    status=1
fi

# Yosys with the built-in slang frontend
if ! yosys -q -l "$build/yosys.log" -p "read_slang -Wwidth-trunc -Wwidth-expand ${sources[*]} --top tunvik_logic; \
        synth -top tunvik_logic; check -assert; tee -q -o $build/stat.txt stat" >/dev/null; then
    grep -i -E "error" "$build/yosys.log" | grep -v -E "error_(threshold|clear|count)" >&2
    echo "yosys: failed" >&2
    status=1
elif grep -i -E "warning.*(latch|driver|width|trunc|extend)|latch inferred" "$build/yosys.log" \
        || grep -i "latch" "$build/stat.txt"; then
    echo "yosys: latch, driver or width warnings above" >&2
    status=1
else
    grep -E "^ +[0-9]+ +cells" "$build/stat.txt" | head -1 | sed 's/^ */yosys: clean, /'
fi

# Smoke test in Icarus
if iverilog -g2012 -o "$build/smoke.vvp" smoke/smoke_test.sv "${sources[@]}" \
        && vvp -n "$build/smoke.vvp" > "$build/smoke.log" \
        && grep -q "^PASS smoke test" "$build/smoke.log"; then
    echo "smoke test: passed"
else
    grep "FAIL" "$build/smoke.log" >&2
    echo "smoke test: failed" >&2
    status=1
fi

exit $status
