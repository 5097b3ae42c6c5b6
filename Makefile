# ESD transient-to-digital converter

CONFIG := signoff/esd_tdc.toml
BUILD := build

.PHONY: all rtl ladder test signoff clean

all: rtl

# Sequencer, and the firmware that the benches run in d_cosim
rtl: $(BUILD)/rtl/tdc_seq.vvp $(BUILD)/rtl/fw_reads.vvp

$(BUILD)/rtl/tdc_seq.vvp: rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/fw_reads.vvp: benches/fw_reads.sv rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s fw_reads -o $@ $^

# Main job: the code ladder at typical
ladder: rtl
	signoff sim $(CONFIG) ladder --corner tt

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
