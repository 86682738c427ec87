#!/usr/bin/env bash
# ============================================================================
# run_logic.sh  Logic bench around the model, and the reset test
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:?usage: run_logic.sh BUILD_DIR [stage] [reset]}
shift
parts=("$@")
[ ${#parts[@]} -eq 0 ] && parts=(stage reset)

mkdir -p "$build" || exit 1
build=$(cd "$build" && pwd)

# The one 'NAME = N' line of a log, printed, or a failure.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log")
    if [ "$(grep -cE "^$name = " "$log")" -ne 1 ] || ! [[ $lines =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "ERROR $name: no single '$name = N' line in $log"
        return 1
    fi
    echo "$lines"
}

# ---------------------------------------------------------------- stage bench
run_stage() {
    local dir=$build/stage
    local table=$root/model/tables/typical.tbl
    local status

    rm -rf "$dir"
    mkdir -p "$dir"
    if [ ! -s "$table" ]; then
        echo "ERROR stage: no model table $table"
        return 1
    fi

    # Warnings are printed but do not stop the build, so a lint finding in
    # the model does not hold up the bench. Vstage_tb is checked too,
    # because a failed C++ step can leave no binary.
    verilator --binary --timing --sched-zero-delay -Wno-fatal -j 2 --top-module stage_tb -Mdir "$dir/obj" \
        "$root/tests/stage/stage_tb.sv" "$root/rtl/seq.sv" "$root/model/pga_model.sv" \
        > "$dir/build.log" 2>&1
    status=$?
    if [ "$status" -ne 0 ] || [ ! -x "$dir/obj/Vstage_tb" ]; then
        grep -E '%(Error|Warning)' "$dir/build.log" | head -n 20
        echo "ERROR stage: Verilator build failed (exit $status, log $dir/build.log)"
        return 1
    fi
    grep -E '%Warning' "$dir/build.log" | head -n 20

    "$dir/obj/Vstage_tb" +model_table="$table" > "$dir/run.log" 2>&1
    status=$?
    grep -E '^(FAIL|ERROR|%Error|%Warning|wake|checked)' "$dir/run.log"
    if [ "$status" -ne 0 ]; then
        echo "ERROR stage: simulation exit $status (log $dir/run.log)"
        return 1
    fi
    if grep -qE '^(ERROR|%Error)' "$dir/run.log"; then
        echo "ERROR stage: error lines in $dir/run.log"
        return 1
    fi
    figure failures "$dir/run.log" || return 1

    # Every failed check prints exactly one FAIL line.
    local counted reported
    counted=$(grep -c '^FAIL' "$dir/run.log")
    reported=$(sed -n 's/^failures = //p' "$dir/run.log")
    if [ "$counted" -ne "$reported" ]; then
        echo "ERROR stage: $counted FAIL lines but failures = $reported"
        return 1
    fi
}

# ---------------------------------------------------------------- reset test
run_reset() {
    local dir=$build/reset
    local status

    rm -rf "$dir"
    mkdir -p "$dir"

    if ! iverilog -g2012 -Wall -o "$dir/reset_tb.vvp" \
            "$root/tests/logic/reset_tb.sv" "$root/rtl/seq.sv" > "$dir/compile.log" 2>&1; then
        cat "$dir/compile.log"
        echo "ERROR reset: Icarus compile failed"
        return 1
    fi
    [ -s "$dir/compile.log" ] && cat "$dir/compile.log"

    vvp -n "$dir/reset_tb.vvp" > "$dir/run.log" 2>&1
    status=$?
    grep -E '^(UNKNOWN|ERROR|FATAL|VVP|sampled)' "$dir/run.log"
    if [ "$status" -ne 0 ]; then
        echo "ERROR reset: simulation exit $status (log $dir/run.log)"
        return 1
    fi
    if grep -qE '^(ERROR|FATAL|VVP ERROR)|error' "$dir/run.log"; then
        echo "ERROR reset: error lines in $dir/run.log"
        return 1
    fi
    figure unknown_outputs "$dir/run.log"
}

# ---------------------------------------------------------------- run
failed=0
for part in "${parts[@]}"; do
    case $part in
        stage) run_stage || failed=1 ;;
        reset) run_reset || failed=1 ;;
        *)     echo "ERROR unknown part '$part'"; failed=1 ;;
    esac
done
exit $failed
