# Leoc build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := integrator_capacitor conveyor master_conveyor master_follower tuning_master tuning_reference tuning_comparator feedback_conveyor output_conveyor vcm_buffer input_conveyor mos_resistor mos_resistor_q bias tuning_dac clamp
SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
SEQUENCER := $(BUILD)/sequencer/sequencer.spice

XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists sequencer layout model picture schematics compare test tt signoff crossings master-dc records figures model-codes model-noise clean

all: netlists sequencer layout model

netlists: $(NETLISTS)

sequencer: $(SEQUENCER)

# Rewrite the tuning DAC's schematic, the only generated one
schematics:
	tclsh cells/tuning_dac.tcl

# Compare every leaf's netlist with the one at an earlier revision
compare:
	@test -n "$(REVISION)" || { echo "compare: give REVISION, for example make compare REVISION=main"; exit 1; }
	tclsh flow/compare_netlists.tcl $(REVISION) $(CELLS)

# Netlist one cell, keeping only its own subcircuit
# Children are listed as cells of their own, so their copies are dropped here.
$(BUILD)/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(BUILD)/xschem/$* $(BUILD)/cells $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem/$* $<
	@test -s $(BUILD)/xschem/$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $(BUILD)/xschem/$*/$*.spice || { echo "$*: a symbol is missing"; exit 1; }
	awk '{print} /^\.ends/{exit}' $(BUILD)/xschem/$*/$*.spice > $@

# Draw the core with Magic
# Magic keeps going after a script error, so the script is sourced under
# catch and a failure ends the run with status 1.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT := $(BUILD)/layout/input_conveyor.gds

layout: $(LAYOUT)

$(LAYOUT): layout/input_conveyor.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	echo 'if {[catch {source layout/input_conveyor.tcl}]} {puts stderr $$::errorInfo; exit 1}' | $(MAGIC) > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@grep 'input_conveyor:' $(BUILD)/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn core for the documents
picture: doc/input_conveyor.png

doc/input_conveyor.png: $(LAYOUT) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) $@

# Compile the Verilog-A model for ngspice
MODEL := $(BUILD)/model/leoc.osdi

model: $(MODEL)

$(MODEL): model/leoc.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

$(BUILD)/sequencer/sequencer.v: rtl/sequencer.sv flow/synth_sequencer.tcl
	@mkdir -p $(BUILD)/sequencer
	TMPDIR=/tmp yosys -q -c flow/synth_sequencer.tcl -l $(BUILD)/sequencer/yosys.log

$(SEQUENCER): $(BUILD)/sequencer/sequencer.v flow/verilog_to_spice.tcl
	tclsh flow/verilog_to_spice.tcl $< $@

test:
	tclsh tests/run.tcl

# Main job: the whole filter at the typical corner
tt: all
	signoff sim signoff/leoc.toml function --corner tt

signoff: all
	signoff run signoff/leoc.toml

# Each block's short benches at the crossings of the supply, temperature and
# process ranges, outside CI; the logs are kept in build/crossings
CROSSING_BENCHES := conveyor cutoff function response stability distortion tuning

crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench"; \
		signoff sim flow/crossings.toml $$bench --samples 0 > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
		cat $(BUILD)/crossings/$$bench.log; \
	done; exit $$status

# The tuning master's ramp against the filter's cutoff at every code, at the
# three corners and the crossings, outside CI; the logs are kept in
# build/master_dc
master-dc: all
	@mkdir -p $(BUILD)/master_dc
	signoff sim flow/crossings.toml master_dc --samples 0 --out $(BUILD)/signoff/master_dc > $(BUILD)/master_dc/master_dc.log 2>&1; \
		status=$$?; cat $(BUILD)/master_dc/master_dc.log; exit $$status

# The model's response at every code and its noise spectrum, at the typical
# corner and outside CI; the logs are kept in build/model
model-codes: all
	signoff sim flow/records.toml model_codes --corner tt --out $(BUILD)/signoff/model_codes > $(BUILD)/model/codes.log 2>&1; \
		status=$$?; cat $(BUILD)/model/codes.log; exit $$status

model-noise: all
	signoff sim flow/records.toml model_noise --corner tt --out $(BUILD)/signoff/model_noise > $(BUILD)/model/noise.log 2>&1; \
		status=$$?; cat $(BUILD)/model/noise.log; exit $$status

# Long records outside CI: the tuning table at three corners and THD
# against amplitude at tt, kept in build/records
RECORD_CORNERS := tt ss_cold ff_hot

records: all
	@mkdir -p $(BUILD)/records
	@status=0; for corner in $(RECORD_CORNERS); do \
		echo "records: codes at $$corner"; \
		signoff sim flow/records.toml codes --corner $$corner --out $(BUILD)/records/codes_$$corner > $(BUILD)/records/codes_$$corner.log 2>&1 || status=1; \
		tail -n 2 $(BUILD)/records/codes_$$corner.log; \
	done; \
	echo "records: amplitude at tt"; \
	signoff sim flow/records.toml amplitude --corner tt --out $(BUILD)/records/amplitude_tt > $(BUILD)/records/amplitude_tt.log 2>&1 || status=1; \
	tail -n 2 $(BUILD)/records/amplitude_tt.log; exit $$status

# Datasheet plots and tables from a whole sign-off run and the records
# The plots are committed in doc/, the tables are written to build/figures.
VENV := $(BUILD)/venv

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib

figures: $(VENV)/bin/python
	@test -f $(BUILD)/signoff/leoc/report.json || { echo "figures: run make signoff first"; exit 1; }
	$(VENV)/bin/python doc/figures.py $(BUILD)/signoff/leoc $(BUILD)/records $(BUILD)/figures
	cp $(BUILD)/figures/*.png doc/

clean:
	rm -rf $(BUILD)
