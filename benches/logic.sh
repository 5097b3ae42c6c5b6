#!/bin/sh
# Sequencer bench and reset test in Icarus
set -u

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
widths="1 2"

# Compile both tops at one bank and at two
for banks in $widths; do
    echo "logic: compiling reset_tb and logic_tb at BANKS = $banks into $out"
    iverilog -g2012 -Wall -s reset_tb -P reset_tb.BANKS="$banks" -o "$out/reset_tb_banks$banks.vvp" \
        rtl/tdc_seq.sv benches/reset_tb.sv || exit 1
    iverilog -g2012 -Wall -s logic_tb -P logic_tb.BANKS="$banks" -o "$out/logic_tb_banks$banks.vvp" \
        rtl/tdc_seq.sv rtl/esd_tdc_model.sv benches/logic_tb.sv || exit 1
done

# Run each top and require its closing line
for banks in $widths; do
    for top in reset_tb logic_tb; do
        run="${top}_banks$banks"
        echo "logic: running $top at BANKS = $banks"
        vvp -n "$out/$run.vvp" > "$out/$run.log" 2>&1
        status=$?
        cat "$out/$run.log"
        if [ "$status" -ne 0 ]; then
            echo "logic: $top at BANKS = $banks exited with status $status" >&2
            exit 1
        fi
        if ! grep -qx "$top done" "$out/$run.log"; then
            echo "logic: $top at BANKS = $banks stopped before its last line" >&2
            exit 1
        fi
    done
done

# Read one width's figure, which its log must print exactly once
width_figure() {
    values=$(sed -n "s/^$2_banks$3 = \([0-9][0-9]*\)\$/\1/p" "$out/$1_banks$3.log")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        echo "logic: $1 at BANKS = $3 did not print $2_banks$3 once" >&2
        return 1
    fi
    echo "$values"
}

# Sum each figure over both widths
for figure in reset_tb:unknown_after_reset logic_tb:failures logic_tb:checks; do
    top=${figure%%:*}
    name=${figure#*:}
    total=0
    for banks in $widths; do
        value=$(width_figure "$top" "$name" "$banks") || exit 1
        total=$((total + value))
    done
    echo "$name = $total"
done
