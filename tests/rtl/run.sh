#!/usr/bin/env bash
# Lint, build and run the RTL testbenches and the d_cosim smoke deck ([build|test]).
# RTL_SIMULATORS picks icarus, verilator or both (the default).
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${RTL_BUILD:-$root/build/rtl}
simulators=${RTL_SIMULATORS:-icarus verilator}
mode=${1:-test}
rtl=$root/rtl

case "$mode" in
    build|test) ;;
    *) echo "usage: $0 [build|test]"; exit 2 ;;
esac

mkdir -p "$build"
passed=0
failed=0

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

# A failure shows the failing lines of its log, or the end of it.
fail() {
    echo "FAIL $1"
    if [ -n "${2:-}" ] && [ -f "$2" ]; then
        if grep -Eq '^(FAIL|  )' "$2"; then
            grep -E '^(FAIL|  )' "$2" | head -n 30 | sed 's/^/    /'
        else
            tail -n 20 "$2" | sed 's/^/    /'
        fi
    fi
    failed=$((failed + 1))
}

# Sources of each testbench, in compile order
core="$rtl/clock_gate.sv $rtl/frac_accum.sv $rtl/dtc_code.sv $rtl/dtc_cal.sv $rtl/stop_counter.sv $rtl/tdc_decode.sv"
core="$core $rtl/loop_filter.sv $rtl/lock_detect.sv $rtl/serial_multiply.sv $rtl/regs.sv"
core="$core $rtl/sequencer.sv"
core="$core $rtl/rxpll_logic.sv"
declare -A sources=(
    [frac_accum_tb]="$rtl/frac_accum.sv"
    [stop_counter_tb]="$rtl/stop_counter.sv"
    [tdc_decode_tb]="$rtl/tdc_decode.sv $rtl/stop_counter.sv"
    [dtc_code_tb]="$rtl/dtc_code.sv"
    [dtc_cal_tb]="$rtl/dtc_cal.sv"
    [loop_filter_tb]="$rtl/loop_filter.sv"
    [lock_detect_tb]="$rtl/lock_detect.sv"
    [serial_multiply_tb]="$rtl/serial_multiply.sv"
    [regs_tb]="$rtl/regs.sv $rtl/clock_gate.sv"
    [sequencer_tb]="$rtl/sequencer.sv $rtl/serial_multiply.sv $rtl/clock_gate.sv"
    [rxpll_logic_tb]="$core"
    [rxpll_logic_reset_tb]="$core"
)
benches="frac_accum_tb stop_counter_tb tdc_decode_tb dtc_code_tb dtc_cal_tb loop_filter_tb lock_detect_tb"
benches="$benches serial_multiply_tb regs_tb sequencer_tb rxpll_logic_tb rxpll_logic_reset_tb"

# True when the target is missing or older than any input
stale() {
    local target=$1
    shift
    [ -e "$target" ] || return 0
    for input in "$@"; do
        [ "$input" -nt "$target" ] && return 0
    done
    return 1
}

# A log passes when it has no FAIL line and ends its cases with "N passed, 0 failed".
clean_log() {
    ! grep -q '^FAIL' "$1" && grep -Eq '^[a-z_]+: [0-9]+ passed, 0 failed$' "$1"
}

# Lint, where any warning fails the step
mkdir -p "$build/lint"
if iverilog -g2012 -Wall -t null $core > "$build/lint/icarus.log" 2>&1 && [ ! -s "$build/lint/icarus.log" ]; then
    pass "lint icarus -Wall"
else
    fail "lint icarus -Wall" "$build/lint/icarus.log"
fi
if command -v verilator > /dev/null; then
    if verilator --lint-only -Wall --top-module rxpll_logic $core > "$build/lint/verilator.log" 2>&1; then
        pass "lint verilator -Wall"
    else
        fail "lint verilator -Wall" "$build/lint/verilator.log"
    fi
else
    fail "lint verilator: verilator not found"
fi

# Build of one testbench, when stale. A failed build leaves no binary and its log behind.
binary_of() {
    case "$1" in
        icarus) echo "$build/icarus/$2.vvp" ;;
        verilator) echo "$build/verilator/$2/$2" ;;
    esac
}

compile() {
    local simulator=$1 bench=$2
    local inputs="$here/$bench.sv ${sources[$bench]}"
    local log="$build/$simulator/$bench.log"
    local binary
    binary=$(binary_of "$simulator" "$bench")
    stale "$binary" $inputs "$here/case_report.svh" || return 0
    rm -f "$binary"
    case "$simulator" in
        icarus)
            # The RTL carries no timescale and inherits the testbench's without a warning.
            iverilog -g2012 -Wall -Wno-timescale -I "$here" -o "$binary" $inputs > "$log.build" 2>&1
            if [ $? -ne 0 ] || [ -s "$log.build" ]; then
                rm -f "$binary"
            fi
            ;;
        verilator)
            # The behavioural models use computed delays, which may be zero.
            verilator --binary -j 1 -Wno-ZERODLY --timescale 1ps/1fs -I"$here" \
                --top-module "$bench" --Mdir "$build/verilator/$bench" -o "$bench" \
                $inputs > "$log.build" 2>&1 || rm -f "$binary"
            ;;
    esac
}

# Testbenches are built side by side, because the Verilator builds take most of the time
jobs=${RTL_JOBS:-$(nproc)}
for simulator in $simulators; do
    mkdir -p "$build/$simulator"
    for bench in $benches; do
        case "$simulator" in
            icarus|verilator) ;;
            *) continue ;;
        esac
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        compile "$simulator" "$bench" &
    done
done
wait

for simulator in $simulators; do
    for bench in $benches; do
        log="$build/$simulator/$bench.log"
        case "$simulator" in
            icarus|verilator) ;;
            *)
                fail "unknown simulator $simulator"
                continue
                ;;
        esac
        binary=$(binary_of "$simulator" "$bench")
        if [ ! -e "$binary" ]; then
            fail "$simulator $bench (compile)" "$log.build"
            continue
        fi
        case "$simulator" in
            icarus) run=(vvp -n "$binary") ;;
            verilator) run=("$binary") ;;
        esac
        [ "$mode" = build ] && continue
        if "${run[@]}" > "$log" 2>&1 && clean_log "$log"; then
            pass "$simulator $bench ($(grep -c '^PASS' "$log") cases)"
            grep '^MISS' "$log" | sed 's/^/    /' || true
        else
            fail "$simulator $bench" "$log"
        fi
    done
done

# d_cosim smoke deck
# ngspice loads the compiled wrapper by name from its working folder.
cosim="$build/cosim"
mkdir -p "$cosim"
if stale "$cosim/rxpll_cosim.vvp" "$rtl/rxpll_cosim.sv" $core; then
    rm -f "$cosim/rxpll_cosim.vvp"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$cosim/rxpll_cosim.vvp" \
            "$rtl/rxpll_cosim.sv" $core > "$cosim/compile.log" 2>&1 || [ -s "$cosim/compile.log" ]; then
        rm -f "$cosim/rxpll_cosim.vvp"
        fail "cosim wrapper (compile)" "$cosim/compile.log"
    fi
fi
if [ "$mode" = test ] && [ -e "$cosim/rxpll_cosim.vvp" ]; then
    printf 'set num_threads=1\n' > "$cosim/.spiceinit"
    if (cd "$cosim" && ngspice -b "$here/cosim_smoke.cir") > "$cosim/smoke.log" 2>&1 \
            && grep -q '^COSIM PASS' "$cosim/smoke.log" && ! grep -q '^FAIL' "$cosim/smoke.log"; then
        pass "ngspice d_cosim smoke deck"
    else
        fail "ngspice d_cosim smoke deck" "$cosim/smoke.log"
    fi
fi

echo "rtl: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
