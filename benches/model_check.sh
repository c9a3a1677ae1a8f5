#!/usr/bin/env bash
# Every sample's operating-point deck again with the kit's model checks on. signoff's own
# start-up file sets ng_nomodcheck, so each deck is rerun from its folder with a copy that lacks it.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
corners=${CORNERS:-typical slow fast}
samples=${SAMPLES:-10}
jobs=${JOBS:-2}
out=build/model_check
status=0

for corner in $corners; do
    rm -rf "$out/$corner"
    if ! signoff sim -j "$jobs" --out "$out/$corner" benches/model_check.toml operating_point \
            --corner "$corner" --samples "$samples" >"$out.$corner.log" 2>&1; then
        echo "$corner: signoff sim failed, see $out.$corner.log"
        status=1
        continue
    fi
    mkdir -p "$out/$corner/checks"
    grep -v '^set ng_nomodcheck' "$out/$corner/spice/.spiceinit" >"$out/$corner/checks/.spiceinit"

    # reruns, two at a time
    ls -d "$out/$corner"/spec/operating_point/*/ | xargs -P "$jobs" -I{} sh -c \
        'cd {} && SPICE_USERINIT_DIR='"$root/$out/$corner/checks"' PDK=sky130A ngspice -b run.sp >checked.log 2>&1; echo $? >checked.rc'

    for run in "$out/$corner"/spec/operating_point/*/; do
        name=$(basename "$run")
        messages=$(grep -E 'Fatal|not positive|parameter checking|is less than|must be positive' "$run/checked.log" | sort -u)
        figures=$(grep -E '^(vdda_off_ua|vdda_on_ua|pga_common_mode_v) ' "$run/checked.log" | awk '{printf "%s=%s ", $1, $3}')
        if [ -n "$messages" ]; then
            echo "$name FAIL $messages"
            status=1
        elif [ "$(cat "$run/checked.rc")" != 0 ] || ! grep -q '^pga_bias_n_v ' "$run/checked.log"; then
            echo "$name FAIL the run did not finish"
            status=1
        else
            echo "$name pass $figures"
        fi
    done
done
exit $status
