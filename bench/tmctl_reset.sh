#!/bin/sh
# tmctl_reset: the controller started from random register states and reset, in Icarus;
# prints unknown_outputs = N. Run from the repository root; writes only into $SIGNOFF_DIR.
set -eu

out=${SIGNOFF_DIR:-build/h1_tmctl}
mkdir -p "$out"
rm -f "$out/tmctl_reset.vvp"

fail() {
    echo "FAIL: $1" >&2
    exit 1
}

iverilog -g2012 -o "$out/tmctl_reset.vvp" -s tmctl_reset rtl/pr_tmctl.sv bench/tmctl_reset.sv \
    > "$out/tmctl_reset.iverilog.log" 2>&1 || fail "iverilog (see $out/tmctl_reset.iverilog.log)"
vvp -n "$out/tmctl_reset.vvp" +seed=1 +trials=200 > "$out/tmctl_reset.log" 2>&1 \
    || fail "vvp (see $out/tmctl_reset.log)"

# exactly one figure line, or the run did not finish
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$out/tmctl_reset.log" || true)
[ "$(echo "$figure" | grep -c .)" -eq 1 ] || fail "no single figure line in $out/tmctl_reset.log"
echo "$figure"
