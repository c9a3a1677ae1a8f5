#!/usr/bin/env bash
# Only the two figures go to stdout. The logs and the compiled bench stay in $SIGNOFF_DIR.
set -u

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    echo "SIGNOFF_DIR is not set" >&2
    exit 1
fi
mkdir -p "$work"
log=$work/revtap_sar_tb.log

if ! iverilog -g2012 -Wall -s revtap_sar_tb -o "$work/revtap_sar_tb.vvp" \
    rtl/revtap_sar.sv benches/logic/revtap_converter_model.sv benches/logic/revtap_sar_tb.sv \
    >"$work/compile.log" 2>&1; then
    echo "the logic bench did not compile, see $work/compile.log" >&2
    exit 1
fi

vvp -n "$work/revtap_sar_tb.vvp" >"$log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    echo "vvp stopped with status $status, see $log" >&2
    exit 1
fi

# the completion line is written only after the last check
if ! grep -qx 'logic bench complete' "$log"; then
    echo "the logic bench did not reach its end, see $log" >&2
    exit 1
fi

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ]; then
    echo "the log does not hold exactly one figure of each kind, see $log" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
