#!/usr/bin/env bash
# Map the shift register onto each written flip-flop library
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: $0 PROJECT_ROOT" >&2
    exit 2
fi

if ! root=$(cd "$1" 2>/dev/null && pwd); then
    echo "FAIL $1: no such project root"
    exit 1
fi
design="$root/designs/shift_register.v"
top=shift_register
expected=4

# Tools
for tool in yosys jq; do
    if ! command -v "$tool" >/dev/null; then
        echo "FAIL $tool: not found on PATH"
        exit 1
    fi
done

shopt -s nullglob
libraries=("$root"/lib/*/sg13g2_dfrbp_*.lib)
shopt -u nullglob
if [[ ${#libraries[@]} -eq 0 ]]; then
    echo "FAIL lib/*/sg13g2_dfrbp_*.lib: no flip-flop library written under $root"
    exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

show_log() {
    tail -n 20 "$1" | sed 's/^/    /'
}

failures=0
index=0
for library in "${libraries[@]}"; do
    name=${library#"$root"/}
    # each file holds the one cell it is named after
    flop=$(basename "$library" .lib)
    index=$((index + 1))
    run="$work/$index"
    mkdir -p "$run/tmp"
    log="$run/yosys.log"
    netlist="$run/netlist.json"

    cat > "$run/map.ys" <<EOF
read_verilog "$design"
synth -top $top
dfflibmap -liberty "$library"
abc -liberty "$library"
opt_clean
stat
write_json "$netlist"
EOF

    # Yosys puts ABC scratch and its liberty cache under TMPDIR; keep both in the run folder
    status=0
    (cd "$run" && TMPDIR="$run/tmp" yosys -s map.ys >"$log" 2>&1) || status=$?

    if [[ $status -ne 0 ]]; then
        echo "FAIL $name: yosys exited with status $status"
        show_log "$log"
        failures=$((failures + 1))
        continue
    fi
    if grep -q 'ERROR' "$log"; then
        echo "FAIL $name: yosys reported an error"
        grep 'ERROR' "$log" | head -n 5 | sed 's/^/    /'
        failures=$((failures + 1))
        continue
    fi

    # Cell types of the top module
    if ! types=$(jq -r --arg top "$top" '.modules[$top].cells | to_entries[] | .value.type' \
            "$netlist" 2>>"$log"); then
        echo "FAIL $name: cannot read the cells of $top from the netlist"
        show_log "$log"
        failures=$((failures + 1))
        continue
    fi

    count=0
    others=()
    while IFS= read -r type; do
        [[ -z $type ]] && continue
        if [[ $type == "$flop" ]]; then
            count=$((count + 1))
        else
            others+=("$type")
        fi
    done <<<"$types"

    if [[ ${#others[@]} -gt 0 ]]; then
        summary=$(printf '%s\n' "${others[@]}" | sort | uniq -c | awk '{printf "%s%s x%s", sep, $2, $1; sep=", "}')
        echo "FAIL $name: cells other than $flop remain: $summary"
        show_log "$log"
        failures=$((failures + 1))
    elif [[ $count -ne $expected ]]; then
        echo "FAIL $name: $count $flop, expected $expected"
        show_log "$log"
        failures=$((failures + 1))
    else
        echo "PASS $name: $count $flop"
    fi
done

[[ $failures -eq 0 ]]
