override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := line_core bit90 bit180 gain_cell gain_rail detector test_buffer gate_rail
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl model layout extracted layout-plot logic-bench datasheet model-sweep touchstone test signoff clean
all: netlists rtl model layout extracted

netlists: $(NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem, and parallel runs need the undo stack in memory
build/xschem/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D) -N $(@F) $<
	@grep -q '^\.ends' $@ || { echo "xschem left $@ without .ends"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/line_core.gds

# magic reads the script and then stdin, so stdin is closed for it to quit on an error
build/layout/line_core.gds: layout/line_core.tcl layout/marks.py
	@mkdir -p $(@D)
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/line_core.log 2>&1 && test -s $@ \
		|| { tail -n 20 build/layout/line_core.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/marks.py $@

layout-plot: build/layout/line_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/plots/line_core_layout.png

extracted: build/extracted/line_core_rfmode.spice

# signoff's own extraction: an empty core_netlist takes the project's netlist out of the configuration
build/extracted/line_core.spice: build/layout/line_core.gds build/xschem/line_core.spice signoff/line_core.toml
	signoff extract signoff/line_core.toml line_core -D core_netlist=

build/extracted/line_core_rfmode.spice: build/extracted/line_core.spice build/xschem/line_core.spice python/phase_shifter/rfmode.py
	PYTHONPATH=python $(PYTHON) -m phase_shifter.rfmode $< build/xschem/line_core.spice $@

model: build/model/blocks.osdi

build/model/blocks.osdi: model/blocks.va
	@mkdir -p $(@D)
	openvaf $< -o $@

rtl: build/rtl/sequencer.vvp build/rtl/full_test.vvp

# the d_cosim image that ngspice loads through ivlng
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the full test's code order, which the model bench's sweep reads
build/rtl/full_test.vvp: rtl/sequencer.sv verif/full_test.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv verif/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# prints the bench's failures = N, and fails where the bench did not finish
logic-bench: build/rtl/sequencer_tb.vvp
	@vvp -n $< > build/rtl/sequencer_tb.log; status=$$?; cat build/rtl/sequencer_tb.log; \
	test $$status -eq 0 && grep -q '^failures = ' build/rtl/sequencer_tb.log

# state table, plots and the model's sweep record, from the last whole signoff run; RUN_NAME names it in doc/
RUN := build/signoff/phase_shifter/spec
RUN_NAME ?= run in $(RUN)
datasheet:
	PYTHONPATH=python $(PYTHON) -m phase_shifter.datasheet $(RUN) "$(RUN_NAME)"

model-sweep:
	PYTHONPATH=python $(PYTHON) -m phase_shifter.model record $(RUN)/model doc/model_sweep.rst "$(RUN_NAME)"

# the 64 states as Touchstone files for the host's designers, from CHAIN (a chain bench's run folder) or a fresh run
CORNER ?= tt
touchstone:
ifdef CHAIN
	PYTHONPATH=python $(PYTHON) -m phase_shifter.touchstone $(CHAIN) build/touchstone/$(CORNER)
else
	$(MAKE) all
	signoff sim signoff/phase_shifter.toml chain --corner $(CORNER)
	PYTHONPATH=python $(PYTHON) -m phase_shifter.touchstone build/signoff/phase_shifter.sim.chain/spec/chain/$(CORNER) build/touchstone/$(CORNER)
endif

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/phase_shifter.toml

.PHONY: flow
flow:
	flow/run.sh

clean:
	rm -rf build
