# ESD transient-to-digital converter

CONFIG := signoff/esd_tdc.toml
BUILD := build

.PHONY: all rtl layout layout-png rules ladder test signoff clean

all: rtl layout

# Sequencer, and the firmware that the benches run in d_cosim
rtl: $(BUILD)/rtl/tdc_seq.vvp $(BUILD)/rtl/fw_reads.vvp

$(BUILD)/rtl/tdc_seq.vvp: rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/fw_reads.vvp: benches/fw_reads.sv rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s fw_reads -o $@ $^

# Channel 1 drawn from the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(BUILD)/gds/tdc_ch1.gds

$(BUILD)/gds/tdc_ch1.gds: layout/tdc_ch1.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/tdc_ch1.py -rd out=$@

# Picture of the layout for the documents
layout-png: $(BUILD)/gds/tdc_ch1.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/tdc_ch1_layout.png \
		-rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# Own check of LU.b and wide-metal spacing on channel 1
rules: layout
	python3 layout/rules.py $(BUILD)/gds/tdc_ch1.gds

# Main job: the code ladder at typical
ladder: rtl layout
	signoff sim $(CONFIG) ladder --corner tt

test: rtl
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
