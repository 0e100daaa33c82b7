override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := line_core bit90 bit180 gain_cell gain_rail detector test_buffer gate_rail
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl logic-bench datasheet test signoff clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem, and parallel runs need the undo stack in memory
build/xschem/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D) -N $(@F) $<
	@grep -q '^\.ends' $@ || { echo "xschem left $@ without .ends"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

# the d_cosim image that ngspice loads through ivlng
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv verif/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# prints the bench's failures = N, and fails where the bench did not finish
logic-bench: build/rtl/sequencer_tb.vvp
	@vvp -n $< > build/rtl/sequencer_tb.log; status=$$?; cat build/rtl/sequencer_tb.log; \
	test $$status -eq 0 && grep -q '^failures = ' build/rtl/sequencer_tb.log

# state table and plots of the datasheet, from the last whole signoff run
RUN := build/signoff/phase_shifter/spec
datasheet:
	PYTHONPATH=python $(PYTHON) -m phase_shifter.datasheet $(RUN)/chain/tt $(wildcard $(RUN)/fine/tt_sample_*)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/phase_shifter.toml

.PHONY: flow
flow:
	flow/run.sh

clean:
	rm -rf build
