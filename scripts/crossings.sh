#!/bin/sh
# Corner crossings outside CI

jobs=${JOBS:-4}
build=${BUILD:-build}
log=$build/crossings${ONLY:+_$(echo "$ONLY" | cut -d" " -f1)}.log
core_benches="trip arming powerup burst_vdd_pos burst_vdd_neg burst_vss_pos burst_vss_neg quiescent readclear selftest supply_order"
io_benches="trip arming powerup burst_vdd_pos burst_vdd_neg burst_vss_pos burst_vss_neg quiescent selftest supply_order banks"
powerup_benches="powerup supply_order"
failed=""

mkdir -p "$build/crossings"
: > "$log"

# Run one crossing into its own folder and keep its output
# ONLY, when set, names the crossings to run, so two banks can run side by side.
cross() {
    label=$1
    benches=$2
    shift 2
    case " ${ONLY:-$label} " in *" $label "*) ;; *) return 0 ;; esac
    echo "crossings: $label: signoff sim $* $benches --samples 0 -j $jobs" | tee -a "$log"
    if signoff sim "$@" $benches --samples 0 -j "$jobs" --out "$build/crossings/$label" >> "$log" 2>&1; then
        echo "crossings: $label passed" | tee -a "$log"
    else
        echo "crossings: $label FAILED, see $build/crossings/$label/spec" | tee -a "$log"
        failed="$failed $label"
    fi
}

# First bank: supply and temperature against process, then passives against transistors
cross slow_cold_high "$core_benches" signoff/esd_tdc.toml --corner ss_cold --at vdd=3.6 --at vddl=1.32
cross fast_hot_low "$core_benches" signoff/esd_tdc.toml --corner ff_hot --at vdd=3.0 --at vddl=1.08
cross fast_wcs_cold "$core_benches" corners/crossings.toml --corner ff_wcs_cold
cross slow_bcs_hot "$core_benches" corners/crossings.toml --corner ss_bcs_hot
cross fast_wcs_hot "$core_benches" corners/crossings.toml --corner ff_wcs_hot

# Power-up with wcs passives at each end of temperature and supply, for each process
cross powerup_wcs_tt "$powerup_benches" corners/crossings.toml --corner tt_wcs_hot --at temp=-20,85 --at vdd=3.0,3.6
cross powerup_wcs_ss "$powerup_benches" signoff/esd_tdc.toml --corner ss_cold --at temp=-20,85 --at vdd=3.0,3.6
cross powerup_wcs_ff "$powerup_benches" corners/crossings.toml --corner ff_wcs_hot --at temp=-20,85 --at vdd=3.0,3.6

# Second bank on 1.65 to 1.95 V, the same crossings
cross io_slow_cold_high "$io_benches" signoff/esd_tdc_io.toml --corner ss_cold --at vdd=1.95 --at vddl=1.32
cross io_fast_hot_low "$io_benches" signoff/esd_tdc_io.toml --corner ff_hot --at vdd=1.65 --at vddl=1.08
cross io_fast_wcs_cold "$io_benches" corners/crossings_io.toml --corner ff_wcs_cold
cross io_slow_bcs_hot "$io_benches" corners/crossings_io.toml --corner ss_bcs_hot
cross io_fast_wcs_hot "$io_benches" corners/crossings_io.toml --corner ff_wcs_hot
cross io_powerup_wcs_tt "$powerup_benches" corners/crossings_io.toml --corner tt_wcs_hot --at temp=-20,85 --at vdd=1.65,1.95
cross io_powerup_wcs_ss "$powerup_benches" signoff/esd_tdc_io.toml --corner ss_cold --at temp=-20,85 --at vdd=1.65,1.95
cross io_powerup_wcs_ff "$powerup_benches" corners/crossings_io.toml --corner ff_wcs_hot --at temp=-20,85 --at vdd=1.65,1.95

# A 2.5 V I/O supply, run and not signed off: each end of 2.25 to 2.75 V at both extremes
cross io25_slow_cold_low "$io_benches" signoff/esd_tdc_io.toml --corner ss_cold --at vdd=2.25
cross io25_slow_cold_high "$io_benches" signoff/esd_tdc_io.toml --corner ss_cold --at vdd=2.75 --at vddl=1.32
cross io25_fast_hot_low "$io_benches" signoff/esd_tdc_io.toml --corner ff_hot --at vdd=2.25 --at vddl=1.08
cross io25_fast_hot_high "$io_benches" signoff/esd_tdc_io.toml --corner ff_hot --at vdd=2.75

if [ -n "$failed" ]; then
    echo "crossings: FAILED:$failed" | tee -a "$log"
    exit 1
fi
echo "crossings: every crossing run passed" | tee -a "$log"
