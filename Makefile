# =============================================================================
# Makefile    Almsar build, tests and sign-off
# =============================================================================

PDK_ROOT    ?= /opt/pdk
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE  := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

KLAYOUT     := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(or $(PYTHON_EXE),/opt/eda/bin/python3)

IVERILOG    := iverilog -g2012 -Wall
VVP         := vvp -N
YOSYS       := yosys
PYTHON      := python3

BUILD       := build
RTL_DIR     := $(BUILD)/rtl
SYNTH_DIR   := $(BUILD)/synth
LAYOUT_DIR  := $(BUILD)/layout

MAX_FLOPS   := 36
MAX_OTHER   := 150

SEQ_RTL     := rtl/almsar_seq.sv rtl/sg13g2_cells.sv
COSIM_RTL   := rtl/almsar_seq_cosim.sv $(SEQ_RTL)
SEQ_TB      := tests/rtl/almsar_seq_tb.sv
RESET_TB    := tests/rtl/almsar_seq_reset_tb.sv

.PHONY: all rtl rtl-test logic-reset synth synth-test layout test convert convert-tt crossed signoff clean
.PHONY: flow flow-spice flow-figures flow-test
.DELETE_ON_ERROR:

all: rtl model synth layout flow-spice

# -----------------------------------------------------------------------------
# RTL
# -----------------------------------------------------------------------------
rtl: $(RTL_DIR)/almsar_seq.vvp $(RTL_DIR)/almsar_seq_tb.vvp $(RTL_DIR)/almsar_seq_reset_tb.vvp

$(RTL_DIR)/almsar_seq.vvp: $(COSIM_RTL) | $(RTL_DIR)
	$(IVERILOG) -s almsar_seq_cosim -o $@ $(COSIM_RTL)

$(RTL_DIR)/almsar_seq_tb.vvp: $(SEQ_TB) $(SEQ_RTL) | $(RTL_DIR)
	$(IVERILOG) -s almsar_seq_tb -o $@ $(SEQ_TB) $(SEQ_RTL)

$(RTL_DIR)/almsar_seq_reset_tb.vvp: $(RESET_TB) $(SEQ_RTL) | $(RTL_DIR)
	$(IVERILOG) -s almsar_seq_reset_tb -o $@ $(RESET_TB) $(SEQ_RTL)

# Prints unknown_outputs for the logic bench; vvp -N exits non-zero on an error
logic-reset: $(RTL_DIR)/almsar_seq_reset_tb.vvp
	$(VVP) $<

rtl-test: $(RTL_DIR)/almsar_seq_tb.vvp
	$(VVP) $< | tee $(RTL_DIR)/almsar_seq_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(RTL_DIR)/almsar_seq_tb.log

# -----------------------------------------------------------------------------
# Real-number model and logic bench
# -----------------------------------------------------------------------------
MODEL_DIR   := $(BUILD)/model
MODEL_SV    := model/almsar_model.sv $(SEQ_RTL)
MODEL_TB    := tests/rtl/almsar_model_tb.sv

.PHONY: model logic

model: $(MODEL_DIR)/almsar_stimulus.vvp

$(MODEL_DIR)/almsar_stimulus.vvp: model/almsar_stimulus.sv $(MODEL_SV) | $(MODEL_DIR)
	$(IVERILOG) -s almsar_stimulus -o $@ model/almsar_stimulus.sv $(MODEL_SV)

$(MODEL_DIR)/almsar_model_tb.vvp: $(MODEL_TB) $(MODEL_SV) | $(MODEL_DIR)
	$(IVERILOG) -s almsar_model_tb -o $@ $(MODEL_TB) $(MODEL_SV)

# Prints unknown_outputs and failures, and every failed check on a line of
# its own. Failures above zero are left to signoff to judge, so only a bench
# that does not run or prints no figure stops make.
logic: $(RTL_DIR)/almsar_seq_reset_tb.vvp $(MODEL_DIR)/almsar_model_tb.vvp
	@$(VVP) $(RTL_DIR)/almsar_seq_reset_tb.vvp > $(MODEL_DIR)/reset.log || { cat $(MODEL_DIR)/reset.log; exit 1; }
	@grep -E '^unknown_outputs = [0-9]+$$' $(MODEL_DIR)/reset.log
	@$(VVP) $(MODEL_DIR)/almsar_model_tb.vvp > $(MODEL_DIR)/logic_bench.log || { cat $(MODEL_DIR)/logic_bench.log; exit 1; }
	@grep -vE '^failures = ' $(MODEL_DIR)/logic_bench.log || true
	@grep -E '^failures = [0-9]+$$' $(MODEL_DIR)/logic_bench.log

$(MODEL_DIR):
	mkdir -p $@

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
synth: $(SYNTH_DIR)/almsar_seq.spice

$(SYNTH_DIR)/almsar_seq.json: synth/almsar_seq.tcl $(SEQ_RTL) | $(SYNTH_DIR)
	LIBERTY=$(LIBERTY) SYNTH_DIR=$(SYNTH_DIR) TMPDIR=/tmp \
	    $(YOSYS) -q -l $(SYNTH_DIR)/yosys.log -c synth/almsar_seq.tcl

$(SYNTH_DIR)/almsar_seq.spice: $(SYNTH_DIR)/almsar_seq.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< --cells $(CELL_SPICE) --liberty $(LIBERTY) \
	    --max-flops $(MAX_FLOPS) --max-other $(MAX_OTHER) --stats $(SYNTH_DIR)/stats.txt -o $@
	cat $(SYNTH_DIR)/stats.txt

# Same testbench on the mapped netlist. The kit's cell models draw many
# warnings about specify paths from Icarus, so they go to a log.
$(SYNTH_DIR)/almsar_seq_tb.vvp: $(SEQ_TB) $(SYNTH_DIR)/almsar_seq.json
	$(IVERILOG) -s almsar_seq_tb -o $@ $(SEQ_TB) $(SYNTH_DIR)/almsar_seq.v $(CELL_MODELS) \
	    2> $(SYNTH_DIR)/almsar_seq_tb.compile.log || { cat $(SYNTH_DIR)/almsar_seq_tb.compile.log; exit 1; }

synth-test: $(SYNTH_DIR)/almsar_seq_tb.vvp
	$(VVP) $< | tee $(SYNTH_DIR)/almsar_seq_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(SYNTH_DIR)/almsar_seq_tb.log

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The plot in doc/ is committed and redrawn with the array.
layout: $(LAYOUT_DIR)/cdac_array.gds doc/cdac_array.png

$(LAYOUT_DIR)/cdac_array.gds: layout/cdac_array.py spice/cdac_array.spice | $(LAYOUT_DIR)
	$(KLAYOUT) layout/cdac_array.py --schematic spice/cdac_array.spice --gds $@

doc/cdac_array.png: $(LAYOUT_DIR)/cdac_array.gds layout/cdac_array.py
	$(KLAYOUT) layout/cdac_array.py --plot-only $< --png $@

# -----------------------------------------------------------------------------
# Place and route
# -----------------------------------------------------------------------------
FLOW_HOME   ?= /opt/orfs/flow
FLOW_DIR    := $(BUILD)/flow
FLOW_OUT    := $(FLOW_DIR)/results/ihp-sg13g2/almsar_seq/base
FLOW_INPUTS := $(SEQ_RTL) flow/run.sh flow/config.mk flow/almsar_seq.sdc $(wildcard flow/*.tcl)

flow: $(FLOW_DIR)/flow.done

flow-spice: $(FLOW_DIR)/almsar_seq.spice

# Prints the figures of the flow bench and nothing else
flow-figures: $(FLOW_DIR)/flow.done
	$(PYTHON) flow/flow_figures.py $(FLOW_DIR)

$(FLOW_DIR)/flow.done: $(FLOW_INPUTS)
	FLOW_HOME=$(FLOW_HOME) bash flow/run.sh $(FLOW_DIR)
	touch $@

$(FLOW_DIR)/almsar_seq.json: $(FLOW_DIR)/flow.done
	TMPDIR=/tmp $(YOSYS) -q -p "read_liberty -lib $(LIBERTY); read_verilog $(FLOW_OUT)/6_final.v; \
	    hierarchy -check -top almsar_seq; write_json $@"

# Same testbench on the routed netlist, warnings of the kit's models to a log
$(FLOW_DIR)/almsar_seq_tb.vvp: $(SEQ_TB) $(FLOW_DIR)/flow.done
	$(IVERILOG) -s almsar_seq_tb -o $@ $(SEQ_TB) $(FLOW_OUT)/6_final.v $(CELL_MODELS) \
	    2> $(FLOW_DIR)/almsar_seq_tb.compile.log || { cat $(FLOW_DIR)/almsar_seq_tb.compile.log; exit 1; }

flow-test: $(FLOW_DIR)/almsar_seq_tb.vvp
	$(VVP) $< | tee $(FLOW_DIR)/almsar_seq_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(FLOW_DIR)/almsar_seq_tb.log

# Routed sequencer with its clock tree, decap cells and wire capacitance
$(FLOW_DIR)/almsar_seq.spice: $(FLOW_DIR)/almsar_seq.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< --cells $(CELL_SPICE) --liberty $(LIBERTY) \
	    --def $(FLOW_OUT)/6_final.def --spef $(FLOW_OUT)/6_final.spef --stats $(FLOW_DIR)/stats.txt -o $@
	cat $(FLOW_DIR)/stats.txt

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: rtl-test synth-test
	$(PYTHON) -m pytest -q tests

# signoff sim also exits non-zero for rows that no bench serves yet, so the
# conversion is judged by signoff's own line for the row conversion_tt.
convert-tt: all
	signoff sim signoff/almsar.toml convert --corner tt --out $(BUILD)/convert-tt \
	    | tee $(BUILD)/convert-tt.log || true
	grep -q '^row conversion_tt, met' $(BUILD)/convert-tt.log

# The convert testbench on LEVELS (fractions of VREFH, default its own list)
# at CORNER. The levels reach the deck through a level file, a copy of the
# deck and a configuration in $(CONVERT_DIR), whose bench convert_levels adds
# to the sign-off configuration and changes nothing in it. The post log
# holds what is printed, and a run without its last figure stops make.
CORNER      ?= tt
LEVELS      ?=
CONVERT_DIR := $(BUILD)/convert
CONVERT_LOG  = $(CONVERT_DIR)/run/spec/convert_levels/$(CORNER)/post.log
CONVERT_FIGURES := '^((code|error|model_code|top_residue|model_top_residue|model_residue)_[0-9]+(_lsb)?|fit_gain|fit_offset_lsb|residual_lsb|model_error_lsb|model_residue_lsb) = '

convert: all
	$(PYTHON) scripts/convert_levels.py --out $(CONVERT_DIR) --levels "$(LEVELS)"
	signoff sim -j 1 $(CONVERT_DIR)/almsar.toml convert_levels --corner $(CORNER) \
	    --out $(CONVERT_DIR)/run > $(CONVERT_DIR)/run.log 2>&1 || true
	@grep -q '^model_residue_lsb = ' $(CONVERT_LOG) 2>/dev/null || { cat $(CONVERT_DIR)/run.log; exit 1; }
	@grep -E $(CONVERT_FIGURES) $(CONVERT_LOG)

# -----------------------------------------------------------------------------
# Crossed corners, outside CI
# -----------------------------------------------------------------------------
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ff_cold ff_cold_lv \
                   tt_passive_wcs tt_passive_bcs ss_hot_passive_bcs ff_hot_passive_wcs
CROSSED_BENCHES := bias sampler comparator aon powerup array
CROSSED_RUNS    := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),$(BUILD)/crossed/$(bench).$(corner).log))
crossed_config   = $(if $(filter array,$(1)),corners/crossed_array.toml,corners/crossed.toml)

# A run that misses a row still leaves its log, and the summary lists the miss
crossed: $(CROSSED_RUNS)
	cat $(CROSSED_RUNS) | grep -E '^(row |run failed|[a-z_]+ [a-z_]+: )' > $(BUILD)/crossed/summary.txt
	cat $(BUILD)/crossed/summary.txt

$(BUILD)/crossed/%.log: all
	@mkdir -p $(BUILD)/crossed
	signoff sim -j 1 --samples 0 $(call crossed_config,$(word 1,$(subst ., ,$*))) $(word 1,$(subst ., ,$*)) \
	    --corner $(word 2,$(subst ., ,$*)) --out $(BUILD)/crossed/$* > $@.tmp 2>&1 || echo "run failed: $*" >> $@.tmp
	mv $@.tmp $@

signoff: all
	signoff run signoff/almsar.toml

# -----------------------------------------------------------------------------
# Housekeeping
# -----------------------------------------------------------------------------
$(RTL_DIR) $(SYNTH_DIR) $(LAYOUT_DIR):
	mkdir -p $@

clean:
	rm -rf $(RTL_DIR) $(MODEL_DIR) $(SYNTH_DIR) $(LAYOUT_DIR) $(FLOW_DIR)
