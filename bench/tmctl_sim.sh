#!/bin/sh
# tmctl_sim: the controller in Icarus (d_cosim) driving two buffer-model followers in ngspice;
# prints failures = N. Run from the repository root; writes only into $SIGNOFF_DIR.
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-build/h1_tmctl}
mkdir -p "$out"
rm -f "$out/tmctl_sim.vvp" "$out/poise_rail.osdi" "$out/tmctl_sim.txt"

fail() {
    echo "FAIL: $1" >&2
    exit 1
}

# controller and model
iverilog -g2012 -o "$out/tmctl_sim.vvp" bench/tmctl_sim.sv rtl/pr_tmctl.sv \
    > "$out/tmctl_sim.iverilog.log" 2>&1 || fail "iverilog (see $out/tmctl_sim.iverilog.log)"
openvaf model/poise_rail.va -o "$out/poise_rail.osdi" \
    > "$out/tmctl_sim.openvaf.log" 2>&1 || fail "openvaf (see $out/tmctl_sim.openvaf.log)"

# simulation
(cd "$out" && ngspice -b "$root/bench/tmctl_sim.sp" > tmctl_sim.log 2>&1) \
    || fail "ngspice (see $out/tmctl_sim.log)"
[ -s "$out/tmctl_sim.txt" ] || fail "ngspice wrote no record (see $out/tmctl_sim.log)"
! grep -q "mismatched XSPICE/co-simulator" "$out/tmctl_sim.log" \
    || fail "controller ports do not match the deck (see $out/tmctl_sim.log)"

# the hold the simulated controller was built with
hold=$(sed -n 's/^hold_cycles = \([0-9][0-9]*\)$/\1/p' "$out/tmctl_sim.log")
[ "$(echo "$hold" | wc -w)" -eq 1 ] || fail "no single hold_cycles line in $out/tmctl_sim.log"

# checks
python3 measure/tmctl_check.py "$out/tmctl_sim.txt" --hold-cycles "$hold" --period 20e-9 \
    2> "$out/tmctl_check.log" || fail "checker (see $out/tmctl_check.log)"
