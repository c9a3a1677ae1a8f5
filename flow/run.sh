#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/revtap_sar/base
own=${SIGNOFF_DIR:-$work/own}

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
command -v openroad >/dev/null || fail "openroad not found"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3)

# stock flow from an empty work folder, so no earlier result can be read
rm -rf "$work"
mkdir -p "$work/tmp" "$own"
mkdir -m 700 "$work/runtime"
export TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/runtime

start=$(date +%s)
if ! "${orfs[@]}" >"$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    fail "the stock flow stopped, its log is build/flow/make.log"
fi
echo "flow: $(( $(date +%s) - start )) s" >"$own/flow.log"

for file in 6_final.odb 6_final.spef 6_final.gds 1_2_yosys.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

library() {
    local value files
    value=$("${orfs[@]}" -s "print-$1" 2>>"$own/flow.log") || fail "no $1 from the flow"
    read -r -a files <<<"${value#*: }"
    [ "${#files[@]}" -eq 1 ] && [ -f "${files[0]}" ] || fail "$1 is not one file: $value"
    echo "${files[0]}"
}

session() {
    local name=$1 role=$2 lib=$3
    FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_LIB=$lib FLOW_ROLE=$role \
        FLOW_FIGURES=$own/$name.figures \
        openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"$own/$name.log" 2>&1 ||
        fail "the $name session stopped, its log is $own/$name.log"

    # a name that matches no port or pin only warns, so every warning stops the bench
    if grep -E '^(\[WARNING|Warning)' "$own/$name.log" >&2; then
        fail "warnings in $own/$name.log"
    fi
}

# one figure from a session's "name value" lines
figure() {
    awk -v name="$2" '$1 == name { value = $2; found++ }
        END { if (found != 1 || value !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) exit 1; print value }' "$own/$1.figures" ||
        fail "no $2 in $1"
}

slow_lib=$(library SLOW_LIB_FILES)
fast_lib=$(library FAST_LIB_FILES)
typical_lib=$(library LIB_FILES)

# slow and fast timing, 5% derate, one library at a time
session slow timing "$slow_lib"
session fast timing "$fast_lib"
session typical typical "$typical_lib"

slow_setup=$(figure slow setup_slack_ns)
fast_setup=$(figure fast setup_slack_ns)
slow_hold=$(figure slow hold_slack_ns)
fast_hold=$(figure fast hold_slack_ns)
power=$(figure typical power_uw)
antenna=$(figure typical antenna_nets)

# routing violations as the detailed router counted them in its last pass
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$work/logs/sky130hd/revtap_sar/base/5_2_route.json" 2>>"$own/flow.log") || fail "no routing violation count"

awk -v slow="$slow_setup" -v fast="$fast_setup" 'BEGIN { printf "setup_slack_ns = %.3f\n", (slow < fast) ? slow : fast }'
awk -v slow="$slow_hold" -v fast="$fast_hold" 'BEGIN { printf "hold_slack_ns = %.3f\n", (slow < fast) ? slow : fast }'
printf 'violations = %d\n' "$(( drc + antenna ))"
printf 'power_uw = %.2f\n' "$power"
