# ESD transient-to-digital converter

CONFIG := signoff/esd_tdc.toml
BUILD := build
JOBS ?= 4

.PHONY: all rtl layout lef probes layout-png layout-sheet rules wire-loads ladder test signoff crossings mismatch flow plots transfer clean

all: rtl layout

# Sequencer, and the firmware that the benches run in d_cosim
rtl: $(BUILD)/rtl/tdc_seq.vvp $(BUILD)/rtl/fw_reads.vvp $(BUILD)/rtl/fw_banks.vvp $(BUILD)/rtl/tdc_seq.spice

$(BUILD)/rtl/tdc_seq.vvp: rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/fw_reads.vvp: benches/fw_reads.sv rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s fw_reads -o $@ $^

$(BUILD)/rtl/fw_banks.vvp: benches/fw_banks.sv rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s fw_banks -o $@ $^

# Sequencer in the kit's standard cells, as SPICE for the quiescent bench
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

$(BUILD)/rtl/tdc_seq_cells.v: rtl/tdc_seq.sv
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $< --top tdc_seq; synth -top tdc_seq -flatten; \
		dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
		write_verilog -noattr -noexpr $@"

$(BUILD)/rtl/tdc_seq.spice: $(BUILD)/rtl/tdc_seq_cells.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< --cells $(STDCELL)/spice/sg13g2_stdcell.spice \
		--liberty $(TYPICAL_LIB) > $@.tmp
	mv $@.tmp $@

# Analog leaves drawn from the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# KLayout with the kit's PCells. The kit's PCell library writes each preprocessed cell to a
# fixed name in the temporary folder and deletes it, so two runs at once (make -j, or a
# fault's rebuild beside another configuration's) remove each other's files: every run takes
# a temporary folder of its own.
PCELL_KLAYOUT = tmp=$$(mktemp -d) && { KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp klayout -zz -r
PCELL_KLAYOUT_END = ; status=$$?; rm -rf "$$tmp"; exit $$status; }
CHANNELS := tdc_ch1 tdc_ch2 tdc_ch3 tdc_ch4
SMALL_CELLS := tdc_rail tdc_lshift tdc_obuf tdc_test
LEAVES := $(CHANNELS) $(SMALL_CELLS)
LEAF_GDS := $(LEAVES:%=$(BUILD)/gds/%.gds)

MACRO_GDS := $(BUILD)/gds/esd_tdc.gds

# The burst decks include the probes from build/, and every build that the faults run makes
# them, so a patched netlist gets its own probes.
layout: $(LEAF_GDS) $(MACRO_GDS) $(BUILD)/lef/esd_tdc.lef probes

$(BUILD)/gds/tdc_ch%.gds: layout/tdc_ch.py layout/drawing.py
	mkdir -p $(dir $@)
	$(PCELL_KLAYOUT) $< -rd channel=$* -rd out=$@ $(PCELL_KLAYOUT_END)

# Macro from the leaves' GDS, placed as cells
$(MACRO_GDS): layout/esd_tdc.py layout/drawing.py $(LEAF_GDS)
	mkdir -p $(dir $@)
	$(PCELL_KLAYOUT) $< -rd gds_dir=$(BUILD)/gds -rd out=$@ $(PCELL_KLAYOUT_END)

$(BUILD)/gds/%.gds: layout/%.py layout/drawing.py layout/rows.py
	mkdir -p $(dir $@)
	$(PCELL_KLAYOUT) $< -rd out=$@ $(PCELL_KLAYOUT_END)

# LEF abstracts from the GDS, of any leaf for trials and of the macro for its committed view
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds layout/write_lef.py layout/gds_cell.py
	mkdir -p $(dir $@)
	python3 layout/write_lef.py $< $@ --command "make $@"

lef: lef/esd_tdc.lef

lef/esd_tdc.lef: $(BUILD)/lef/esd_tdc.lef
	mkdir -p $(dir $@)
	cp $< $@

# Peak voltage probes of the burst benches, typed out from the board and the IP netlists
# Their path is fixed because the decks name it, whatever BUILD is.
PROBES := build/benches/vds_save.inc build/benches/vds_peak.inc

probes: $(PROBES)

$(PROBES) &: benches/vds_probes.py benches/board.inc $(wildcard ip/*.spice)
	python3 benches/vds_probes.py

# Pictures of channel 1 and of the macro for the documents
layout-png: $(BUILD)/gds/tdc_ch1.gds $(MACRO_GDS) layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$(BUILD)/gds/tdc_ch1.gds -rd png=doc/tdc_ch1_layout.png \
		-rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp
	klayout -zz -r layout/plot_layout.py -rd gds=$(MACRO_GDS) -rd png=doc/esd_tdc_layout.png \
		-rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -rd size=1700x420

# Sheet of every drawn leaf, each with its name and size
LEAF_SHEET := doc/leaves_layout.png

layout-sheet: $(LEAF_GDS) layout/plot_sheet.py
	klayout -zz -r layout/plot_sheet.py -rd gds="$(LEAF_GDS)" -rd png=$(LEAF_SHEET) \
		-rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -rd command="make layout-sheet"

# Own check of LU.b and wide-metal spacing on every drawn leaf and on the macro
rules: layout
	@status=0; for gds in $(LEAF_GDS) $(MACRO_GDS); do \
		echo "rules: $$gds"; python3 layout/rules.py $$gds || status=1; \
	done; exit $$status

# Load of the macro's top-level wires, from its flat extraction less the leaves' own, for
# the values in benches/top_wires.inc
wire-loads: layout
	signoff extract signoff/esd_tdc_macro.toml esd_tdc
	@for cell in $(LEAVES); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	python3 scripts/wire_loads.py --macro build/extracted/esd_tdc.spice \
		$(LEAVES:%=build/extracted/%.spice)

# Main job: the code ladder at typical
ladder: rtl layout
	signoff sim $(CONFIG) ladder --corner tt --out $(BUILD)/ladder
	python3 scripts/ladder_table.py $(BUILD)/ladder/spec/ladder/tt/run.log

test: rtl probes
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# Each block's shortest bench at the crossings of the corners, outside CI
crossings: rtl layout
	JOBS=$(JOBS) BUILD=$(BUILD) sh scripts/crossings.sh

# Trip points under 100 mismatch samples at typical on each bank, outside CI
# The search runs to 0.1% of nominal (benches/trip_fine.sp), finer than the mismatch it records.
MISMATCH_SAMPLES ?= 100

mismatch: layout
	mkdir -p $(BUILD)
	@for bank in esd_tdc esd_tdc_io; do \
		config=corners/mismatch$${bank#esd_tdc}.toml; \
		out=$(BUILD)/mismatch$${bank#esd_tdc}; \
		echo "mismatch: $(MISMATCH_SAMPLES) samples of trip_fine at tt of $$config on $(JOBS) cores, log in $$out.log"; \
		/usr/bin/time -v -o $$out.time signoff sim $$config trip_fine --corner tt --samples $(MISMATCH_SAMPLES) \
			-j $(JOBS) --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
		tail -n 12 $$out.log; \
		python3 scripts/trip_stats.py $$out/spec/trip_fine > $$out.md || exit 1; \
		cat $$out.md; \
	done

# Runs and plots of the datasheet, outside CI (the model's curves take the tt parameters of make transfer)
plots: rtl layout layout-png transfer
	python3 scripts/plots.py run --build $(BUILD) --jobs $(JOBS)
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plots.py draw --build $(BUILD) --out doc

# Sequencer through the stock OpenROAD flow, both corners timed
flow:
	sh flow/run.sh $(BUILD)/flow

# Model transfer curves at three corners, checked against the transistors at tt, outside CI
transfer: layout
	python3 scripts/transfer.py --corners tt ss_cold ff_hot --out $(BUILD)/transfer

clean:
	rm -rf $(BUILD)
