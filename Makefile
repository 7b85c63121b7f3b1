# =============================================================================
# Makefile    Sequencer build, synthesis and logic tests
# =============================================================================

PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_MODELS:= $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

IVERILOG   := iverilog -g2012 -Wall
VVP        := vvp -N
YOSYS      := yosys
PYTHON     := python3

BUILD      := build
RTL_DIR    := $(BUILD)/rtl
SYNTH_DIR  := $(BUILD)/synth

MAX_FLOPS  := 36
MAX_OTHER  := 150

SEQ_RTL    := rtl/almsar_seq.sv rtl/sg13g2_cells.sv
COSIM_RTL  := rtl/almsar_seq_cosim.sv $(SEQ_RTL)
SEQ_TB     := tests/rtl/almsar_seq_tb.sv

.PHONY: all rtl rtl-test synth synth-test clean

all: rtl synth

# -----------------------------------------------------------------------------
# RTL
# -----------------------------------------------------------------------------
rtl: $(RTL_DIR)/almsar_seq.vvp $(RTL_DIR)/almsar_seq_tb.vvp

$(RTL_DIR)/almsar_seq.vvp: $(COSIM_RTL) | $(RTL_DIR)
	$(IVERILOG) -s almsar_seq_cosim -o $@ $(COSIM_RTL)

$(RTL_DIR)/almsar_seq_tb.vvp: $(SEQ_TB) $(SEQ_RTL) | $(RTL_DIR)
	$(IVERILOG) -s almsar_seq_tb -o $@ $(SEQ_TB) $(SEQ_RTL)

rtl-test: $(RTL_DIR)/almsar_seq_tb.vvp
	$(VVP) $< | tee $(RTL_DIR)/almsar_seq_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(RTL_DIR)/almsar_seq_tb.log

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

# Same testbench on the mapped netlist with the kit's cell models
$(SYNTH_DIR)/almsar_seq_tb.vvp: $(SEQ_TB) $(SYNTH_DIR)/almsar_seq.json
	$(IVERILOG) -s almsar_seq_tb -o $@ $(SEQ_TB) $(SYNTH_DIR)/almsar_seq.v $(CELL_MODELS) \
	    2> $(SYNTH_DIR)/almsar_seq_tb.compile.log

synth-test: $(SYNTH_DIR)/almsar_seq_tb.vvp
	$(VVP) $< | tee $(SYNTH_DIR)/almsar_seq_tb.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' $(SYNTH_DIR)/almsar_seq_tb.log

# -----------------------------------------------------------------------------
# Housekeeping
# -----------------------------------------------------------------------------
$(RTL_DIR) $(SYNTH_DIR):
	mkdir -p $@

clean:
	rm -rf $(RTL_DIR) $(SYNTH_DIR)
