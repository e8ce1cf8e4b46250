#!/usr/bin/env bash
# ============================================================================
# run_sar_tb.sh  -  build and run the SAR testbenches in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$root/build/rtl
mkdir -p "$build"

# model parameters of the SAR bench, one +name=value a line
MODEL_ARGS=${SAR_MODEL_ARGS:-$root/tb/model_tt.args}

# plusargs of a parameter file, stopping on any line that is not one
read_plusargs() {
    local file=$1 line number=0
    if [[ ! -f $file ]]; then
        echo "no parameter file at $file" >&2
        exit 1
    fi
    plusargs=()
    while IFS= read -r line || [[ -n $line ]]; do
        number=$((number + 1))
        [[ $line =~ ^[[:space:]]*(#|$) ]] && continue
        # Icarus reads "+a1=1.2x" as 1.2 and "+a1=x" as 0 with a bare warning.
        if [[ ! $line =~ ^\+[a-z][a-z0-9_]*=[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
            echo "$file:$number: not a +name=number line: $line" >&2
            exit 1
        fi
        # Icarus takes the first of two lines with one name.
        if [[ " ${plusargs[*]-} " == *" ${line%%=*}="* ]]; then
            echo "$file:$number: ${line%%=*} given twice" >&2
            exit 1
        fi
        plusargs+=("$line")
    done < "$file"
    if [[ ${#plusargs[@]} -eq 0 ]]; then
        echo "$file holds no parameter" >&2
        exit 1
    fi
}

# compile and run one bench, keeping only its figure line
run_bench() {
    local bench=$1 figure=$2 log status=0
    local sources=("$root/rtl/larldo_sar.sv")
    plusargs=()
    if [[ $bench == larldo_sar_tb ]]; then
        sources+=("$root/model/larldo_model.sv")
        read_plusargs "$MODEL_ARGS"
    fi
    iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" "${sources[@]}" "$root/tb/$bench.sv"
    log=$(vvp -n "$build/$bench.vvp" ${plusargs[@]+"${plusargs[@]}"} 2>&1) || status=$?
    printf '%s\n' "$log" > "$build/$bench.log"
    if [[ $status -ne 0 ]]; then
        echo "$bench stopped with status $status, see $build/$bench.log" >&2
        exit 1
    fi

    # A bench that stops before its last line has not run, so fail the script.
    if ! grep -E "^$figure = [0-9]+$" <<<"$log"; then
        echo "$bench ended without its $figure line, see $build/$bench.log" >&2
        exit 1
    fi
}

# one bench by name, or both
if [[ $# -eq 2 ]]; then
    run_bench "$1" "$2"
else
    run_bench larldo_sar_tb       failures
    run_bench larldo_sar_reset_tb unknown_outputs
fi
