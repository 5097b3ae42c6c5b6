#!/bin/sh
# Corner crossings outside CI

jobs=${JOBS:-4}
build=${BUILD:-build}
log=$build/crossings.log
benches="trip arming powerup burst_vdd_pos burst_vdd_neg burst_vss_pos burst_vss_neg quiescent readclear selftest"
failed=""

mkdir -p "$build/crossings"
: > "$log"

# Run one crossing into its own folder and keep its output
cross() {
    label=$1
    shift
    echo "crossings: $label: signoff sim $* $benches --samples 0 -j $jobs" | tee -a "$log"
    if signoff sim "$@" $benches --samples 0 -j "$jobs" --out "$build/crossings/$label" >> "$log" 2>&1; then
        echo "crossings: $label passed" | tee -a "$log"
    else
        echo "crossings: $label FAILED, see $build/crossings/$label/spec" | tee -a "$log"
        failed="$failed $label"
    fi
}

# Supply and temperature against process
cross slow_cold_high signoff/esd_tdc.toml --corner ss_cold --at vdd=3.6 --at vddl=1.32
cross fast_hot_low signoff/esd_tdc.toml --corner ff_hot --at vdd=3.0 --at vddl=1.08

# Passives against transistors
cross fast_wcs_cold corners/crossings.toml --corner ff_wcs_cold
cross slow_bcs_hot corners/crossings.toml --corner ss_bcs_hot

if [ -n "$failed" ]; then
    echo "crossings: FAILED:$failed" | tee -a "$log"
    exit 1
fi
echo "crossings: every crossing passed" | tee -a "$log"
