PYTHON ?= python3
CORNER ?= tt
CORES ?= $(shell nproc)
export SPICE_USERINIT_DIR := $(CURDIR)/drupa4/ngspice
export PYTHONPATH := $(CURDIR)

RTL_LIST ?= rtl/rx_ctrl.f
RTL_TOP ?= rx_ctrl
RTL_BUILD ?= build/rtl
RTL_FILES = $(addprefix $(dir $(RTL_LIST)),$(shell cat $(RTL_LIST)))

.PHONY: all sizing channel lane crossed test signoff plots clean model phase frontend-sets frontend-synthetic lint lint-verilator lint-synth smoke logic timing model-bench model-bench-synthetic training-plot

all: sizing channel

sizing:
	$(PYTHON) -m sizing.sweep --out build/sizing

channel:
	$(PYTHON) channel/fit.py

lane:
	$(PYTHON) benches/lane.py --corner $(CORNER)

plots:
	$(PYTHON) -m drupa4.plots

# each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.rst
crossed:
	$(PYTHON) benches/blocks/crossed.py

# worksteal keeps the workers busy behind the few tests of half a minute
test: sizing
	$(PYTHON) -m pytest -q -n $(CORES) --dist worksteal tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

lint: lint-verilator lint-synth

lint-verilator:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_FILES)

# read_slang turns an incomplete always_comb into a combinational loop rather than a latch,
# so the check fails on loops as well as on latch cells
lint-synth:
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_FILES) --top $(RTL_TOP); \
	  synth -top $(RTL_TOP); check -assert; select -assert-none t:\$$*dlatch* t:\$$_DLATCH* t:\$$_SR_*; \
	  tee -q -o $(RTL_BUILD)/synth_stat.txt stat"
	grep -E '^ +[0-9]+ +cells' $(RTL_BUILD)/synth_stat.txt

smoke:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wno-timescale -o $(RTL_BUILD)/smoke.vvp -s rx_ctrl_smoke $(RTL_FILES) \
	  tb/smoke/smoke_frontend.sv tb/smoke/rx_ctrl_smoke.sv
	vvp -n $(RTL_BUILD)/smoke.vvp | tee $(RTL_BUILD)/smoke.log
	grep -q '^PASS' $(RTL_BUILD)/smoke.log

# rx_ctrl mapped on the slow and fast sky130hd Liberty by flow/synth.tcl, a Yosys script that follows
# the flow's synth step with flow/config.mk, and timed in OpenSTA with the flow's SDC
timing:
	$(PYTHON) flow/timing.py --out build/timing

logic:
	mkdir -p build/rtl
	$(PYTHON) tb/cocotb/run.py | tee build/rtl/logic.log
	grep -q '^failures = 0$$' build/rtl/logic.log

model-bench:
	$(PYTHON) benches/model.py --corner $(CORNER)

model-bench-synthetic:
	$(PYTHON) benches/model.py --corner $(CORNER) --synthetic

training-plot:
	$(PYTHON) -m drupa4.plots training build/model_bench/$(TRAINING_RUN)/long

BLOCKS ?= build/blocks
CORNERS = tt ss ff
ROUTE ?= long
TRAINING_RUN ?= tt

model:
	$(PYTHON) -m drupa4.model --blocks $(BLOCKS)/$(CORNER).json --route $(ROUTE)

phase:
	mkdir -p build/model
	for route in long short; do \
	  $(PYTHON) -m drupa4.model --route $$route --blocks $(foreach c,$(CORNERS),$(BLOCKS)/$(c).json) \
	    > build/model/phase_$$route.txt || exit 1; cat build/model/phase_$$route.txt; done

frontend-sets:
	for corner in $(CORNERS); do for route in long short; do \
	  $(PYTHON) -m drupa4.model --blocks $(BLOCKS)/$$corner.json --route $$route \
	    --frontend tests/cases/frontend_$${corner}_$$route.json || exit 1; done; done

frontend-synthetic:
	mkdir -p build/model
	for corner in $(CORNERS); do \
	  $(PYTHON) tests/cases/synthetic_blocks.py build/model/synthetic_$$corner.json $$corner || exit 1; \
	  for route in long short; do \
	    $(PYTHON) -m drupa4.model --blocks build/model/synthetic_$$corner.json --route $$route \
	      --frontend tests/cases/frontend_synthetic_$${corner}_$$route.json || exit 1; done; done

clean:
	rm -rf build
