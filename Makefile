# camdcc build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))
TT_BENCHES := pair startup mac thd bw wake supply xoff gainmm tia_loop xloop

.PHONY: all cells rtl tt test pytest signoff clean

all: cells rtl

cells: $(NETLISTS)

# xschem wants a ~/.xschem, and memory undo lets parallel runs start together
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

rtl: build/rtl/camdcc_seq

build/rtl/camdcc_seq: rtl/camdcc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the main job: every bench of the macro at the typical corner, no mismatch
tt: all
	@for bench in $(TT_BENCHES); do \
	  signoff sim signoff/camdcc.toml $$bench --corner tt --samples 0 >build/tt.$$bench.log 2>&1 || exit 1; \
	  head -n 1 build/tt.$$bench.log; \
	done
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/camdcc.sim.$$bench/spec/table.md; done

pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
