# camdcc build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))
TT_BENCHES := pair startup mac thd bw wake supply xoff gainmm offset headroom tia_loop xloop buf_loop model

.PHONY: all cells rtl model layout layout-png tt test pytest signoff cosim-repeat crossings cm-leak linearity spectrum clean

all: cells rtl model layout

cells: $(NETLISTS)

# xschem wants a ~/.xschem, and memory undo lets parallel runs start together
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

rtl: build/rtl/camdcc_seq

model: build/model/camdcc.osdi

build/model/camdcc.osdi: model/camdcc.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/camdcc.log 2>&1 || { cat build/model/camdcc.log; exit 1; }

# drawn blocks: Magic writes the GDS from the block's script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUTS := array mdcc half inv lshift tia
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/amplifier.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@ (build/layout/$*.log)"; exit 1; }

# the committed pictures of the drawn blocks, with their captions
layout-png: $(LAYOUT_GDS)
	python3 doc/figures.py build/records/figures doc/figures $(addsuffix -layout,$(LAYOUTS))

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

# records outside CI: each crossing once, its failures kept in the log and the table
RECORDS := records/camdcc_records.toml
CROSSINGS := ss_hot:100 ff_cold:0 ff_hot_3v0:100 ls_cold:0 ss_cold_rc_fast:0 ff_hot_rc_slow:100
CROSS_BENCHES := startup mac bw wake supply

crossings: all
	@mkdir -p build/records/crossings
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  echo "== $$corner, $$temp C: signoff sim $(RECORDS) $(CROSS_BENCHES) --corner $$corner --at temp=$$temp --samples 0"; \
	  signoff sim $(RECORDS) $(CROSS_BENCHES) --corner $$corner --at temp=$$temp --samples 0 \
	    --out build/records/crossings/$$corner >build/records/crossings/$$corner.log 2>&1; \
	  cat build/records/crossings/$$corner/spec/table.md; \
	done
	@echo "== bias alone in power-down: signoff sim $(RECORDS) bias_pd --corner ff_hot"
	@signoff sim $(RECORDS) bias_pd --corner ff_hot --out build/records/crossings/bias_pd \
	  >build/records/crossings/bias_pd.log 2>&1; cat build/records/crossings/bias_pd/spec/table.md

cm-leak: all
	@mkdir -p build/records
	@echo "== signoff sim $(RECORDS) cmleak --corner tt --samples 30"
	@signoff sim $(RECORDS) cmleak --corner tt --samples 30 -j 2 --out build/records/cm_leak \
	  >build/records/cm_leak.log 2>&1; cat build/records/cm_leak/spec/table.md

# records over the model: each corner's fit from the model bench, then the model alone
MODEL_CORNERS := tt ss_cold ff_hot

model-fit-%: all
	@mkdir -p build/records
	@echo "== signoff sim signoff/camdcc.toml model --corner $* --out build/records/model_$*"
	@signoff sim signoff/camdcc.toml model --corner $* --out build/records/model_$* \
	  >build/records/model_$*.log 2>&1 || { cat build/records/model_$*.log; exit 1; }
	@head -n 1 build/records/model_$*.log

linearity: $(addprefix model-fit-,$(MODEL_CORNERS))
	python3 benches/model_records.py linearity $(MODEL_CORNERS)

spectrum: $(addprefix model-fit-,$(MODEL_CORNERS))
	python3 benches/model_records.py spectrum $(MODEL_CORNERS)

# ---- co-simulation from a folder with capital letters (record) ----
# seq_bench 60 times and the wake bench 3 times at tt, from a temporary copy of the project whose path has capital letters,
# at most 4 runs at once (COSIM_JOBS). A run counts as hung when ngspice still runs after 5 times the bench's normal
# time, 5 s for seq_bench and 100 s for wake at tt (on 8 busy cores), and is then killed.
COSIM_JOBS ?= 4

cosim-repeat: all
	python3 benches/cosim_repeat.py --seq 60 --wake 3 --jobs $(COSIM_JOBS) \
	  --seq-seconds 5 --wake-seconds 100 --multiple 5

# ---- pin currents in power-down (record) ----
.PHONY: pin-currents
PIN_CORNERS := tt ss_cold ff_hot

pin-currents: all
	@mkdir -p build/records/pins
	@for corner in $(PIN_CORNERS); do \
	  echo "== signoff sim $(RECORDS) pins --corner $$corner --samples 0"; \
	  signoff sim $(RECORDS) pins --corner $$corner --samples 0 --out build/records/pins/$$corner \
	    >build/records/pins/$$corner.log 2>&1 || { tail -n 5 build/records/pins/$$corner.log; exit 1; }; \
	done
	python3 benches/pin_table.py build/records/pins records/pin_currents.txt

# ---- datasheet figures ----
# Each run is one signoff sim into build/records/figures, and doc/figures.py makes doc/figures/*.png from
# them. A run's exit status is its rows' verdict (the channel offsets are still missed), so it does not stop
# the target; figures.py fails on any record that a run left missing or garbled.
.PHONY: figures
FIGURE_RUNS := build/records/figures

figures: all
	@mkdir -p $(FIGURE_RUNS)
	@run() { name=$$1; shift; rm -rf $(FIGURE_RUNS)/$$name; start=$$(date +%s); \
	  echo "== signoff sim $(RECORDS) $$* --out $(FIGURE_RUNS)/$$name"; \
	  signoff sim $(RECORDS) "$$@" --out $(FIGURE_RUNS)/$$name >$(FIGURE_RUNS)/$$name.log 2>&1; \
	  grep '^row ' $(FIGURE_RUNS)/$$name.log; echo "   took $$(( $$(date +%s) - start )) s"; }; \
	run tt bw wake mac --corner tt --samples 0; \
	run ss_cold bw --corner ss_cold --samples 0; \
	run ff_hot bw --corner ff_hot --samples 0; \
	run offset_tt offset --corner tt --samples 30 -j 2; \
	run offset_ff_hot offset --corner ff_hot --samples 30 -j 2; \
	run thd_level thd --corner tt --samples 0 --at amp1=0.0625,0.125,0.25,0.5 -j 2; \
	run thd_frequency thd --corner tt --samples 0 --at f1=100k,300k,1meg -j 2; \
	for corner in tt ss_cold ff_hot; do run model_$$corner model --corner $$corner --samples 0 --at temp=0,27,100 -j 2; done
	python3 doc/figures.py $(FIGURE_RUNS) doc/figures

pytest:
	python3 -m pytest -q tests

# ---- sign-off: one target a configuration ----
# camdcc takes most of the time, a drawn block under a minute at one job. On four cores or more camdcc runs
# on every core, and beside it the blocks run one after another at one job: one job more than the cores for
# their three minutes, which costs less than a core left idle for the whole of camdcc. On fewer cores every
# configuration runs alone on all of them.
CORES := $(shell nproc)
MAIN := camdcc
NAMES := $(basename $(notdir $(CONFIGS)))
BLOCKS := $(filter-out $(MAIN),$(NAMES))
SIDE_BY_SIDE := $(shell [ $(CORES) -ge 4 ] && echo yes)
MAIN_JOBS := $(CORES)
BLOCK_JOBS := $(if $(SIDE_BY_SIDE),1,$(CORES))
SIGNOFF_TARGETS := $(addprefix signoff-,$(filter $(MAIN),$(NAMES)) $(BLOCKS))

.PHONY: $(SIGNOFF_TARGETS) signoff-blocks

# each configuration's log goes to build/ and is printed whole when it ends (make -O keeps it together)
# signoff, its fault builds and the sequencer's flow get none of this make's flags or jobserver
$(SIGNOFF_TARGETS): signoff-%: all
	@jobs=$(if $(filter $(MAIN),$*),$(MAIN_JOBS),$(BLOCK_JOBS)); start=$$(date +%s); \
	rm -f build/signoff-$*.status; \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml -j $$jobs >build/signoff-$*.log 2>&1; status=$$?; \
	seconds=$$(( $$(date +%s) - start )); echo "$$status $$seconds" >build/signoff-$*.status; \
	echo "== signoff run signoff/$*.toml -j $$jobs (build/signoff-$*.log)"; cat build/signoff-$*.log; \
	echo "== $*: exit $$status after $$(awk "BEGIN { printf \"%.1f\", $$seconds / 60 }") min"; \
	exit $$status

signoff-blocks:
	@status=0; for name in $(BLOCKS); do $(MAKE) --no-print-directory signoff-$$name || status=1; done; \
	exit $$status

signoff: all
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -k -O -j $(if $(SIDE_BY_SIDE),2,1) $(filter signoff-$(MAIN),$(SIGNOFF_TARGETS)) \
	  signoff-blocks; status=$$?; \
	echo "== sign-off on $(CORES) cores:"; \
	for name in $(patsubst signoff-%,%,$(SIGNOFF_TARGETS)); do \
	  if [ -f build/signoff-$$name.status ]; then read code seconds <build/signoff-$$name.status; \
	  else code=missing; seconds=0; status=1; fi; \
	  [ "$$code" = 0 ] || status=1; \
	  awk -v name=$$name -v code=$$code -v s=$$seconds 'BEGIN { printf "   %-10s %6.1f min  exit %s\n", name, s / 60, code }'; \
	done; \
	awk -v s=$$(( $$(date +%s) - start )) 'BEGIN { printf "   %-10s %6.1f min\n", "total", s / 60 }'; \
	exit $$status

# the measurement tests first, then the sign-off
test: pytest
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# the sequencer: its bench around the model, the reset test and the stock flow (into build/flow)
TT_BENCHES += seq_bench seq_reset seq_flow

.PHONY: seq-bench seq-reset seq-flow

seq-bench:
	python3 benches/seq_bench.py

seq-reset:
	python3 benches/seq_reset.py

seq-flow:
	python3 flow/seq_flow.py
