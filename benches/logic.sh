#!/bin/sh
# Sequencer bench and reset test in Icarus
set -u

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# Compile both tops
echo "logic: compiling reset_tb and logic_tb into $out"
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" rtl/tdc_seq.sv benches/reset_tb.sv || exit 1
iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
    rtl/tdc_seq.sv rtl/esd_tdc_model.sv benches/logic_tb.sv || exit 1

# Run each top and require its closing line
for top in reset_tb logic_tb; do
    echo "logic: running $top"
    vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1
    status=$?
    cat "$out/$top.log"
    if [ "$status" -ne 0 ]; then
        echo "logic: $top exited with status $status" >&2
        exit 1
    fi
    if ! grep -qx "$top done" "$out/$top.log"; then
        echo "logic: $top stopped before its last line" >&2
        exit 1
    fi
done
