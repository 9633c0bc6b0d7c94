PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_1v80_27C
CONFIG = signoff/pll.toml

.PHONY: all setup tools tests lock signoff pending test loop bench loop-behavioural clean

all: test

# tools and packages
setup: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# project tests
tests: setup
	$(PYTHON) -m pytest -q tests

lock: tools
	$(SIGNOFF) lock

signoff: setup
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# what CI runs
test: tests model-test rtl lock signoff reset-test-routed signoff-tadet pending

# The loop bench at one corner, e.g. make loop CORNER=ss_1v71_125C. It builds the loop model
# first, because the bench compares its settling run with the model's step response.
loop: setup model
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=osc CORNER=ss_1v71_125C
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# loop bring-up with behavioural blocks, e.g. make loop-behavioural REAL="cp lpf"
loop-behavioural: setup
	$(PYTHON) benches/behavioural/swap.py $(REAL)

clean:
	rm -rf build

# control logic: lint and synthesis, Icarus reset test, logic bench
RTL = rtl/pll_ctrl.sv
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl reset-test logic-bench flow reset-test-routed

rtl: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL); synth -top pll_ctrl; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY); \
	  write_verilog -noattr build/rtl/pll_ctrl.v"
	grep "Chip area" build/rtl/synth.log

reset-test: $(RTL) tb/reset_tb.sv
	mkdir -p build/reset
	iverilog -g2012 -o build/reset/reset_tb tb/reset_tb.sv $(RTL)
	vvp -n build/reset/reset_tb | tee build/reset/reset.log
	grep -q "^reset_unknown_outputs = [0-9]" build/reset/reset.log

logic-bench: $(RTL) tb/logic_bench.cpp
	sh benches/logic.sh

# routed logic through the stock OpenROAD flow, and its reset test on the kit's cell models
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED_NETLIST = build/flow/results/sky130hd/pll_ctrl/base/6_final.v

flow: $(RTL) flow/config.mk flow/pll_ctrl.sdc flow/run.sh flow/timing.tcl
	bash flow/run.sh

$(ROUTED_NETLIST):
	bash flow/run.sh

reset-test-routed: $(ROUTED_NETLIST) tb/reset_tb.sv
	mkdir -p build/reset_routed
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/reset_routed/reset_tb tb/reset_tb.sv \
	  $(ROUTED_NETLIST) $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
	vvp -n build/reset_routed/reset_tb | tee build/reset_routed/reset.log
	grep -q "^reset_unknown_outputs = 0$$" build/reset_routed/reset.log

# loop model: Verilated pll_ctrl, library, pllmodel and its tests
VERILATOR ?= verilator
MODEL_BUILD = build/model
MODEL_RTL = $(wildcard rtl/pll_ctrl*.sv)
MODEL_LIBRARY = params linear loop figures
MODEL_TESTS = $(patsubst model/%.cpp,%,$(wildcard model/test_*.cpp))
MODEL_VERILATOR_ROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Imodel -isystem $(MODEL_BUILD)/logic \
  -isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd

.PHONY: model model-test

model: $(MODEL_BUILD)/pllmodel

$(MODEL_BUILD)/logic/Vpll_ctrl__ALL.a: $(MODEL_RTL)
	rm -rf $(MODEL_BUILD)/logic
	mkdir -p $(MODEL_BUILD)/logic
	$(VERILATOR) --cc --build -j 1 -O3 --top-module pll_ctrl -Mdir $(MODEL_BUILD)/logic $(MODEL_RTL)

$(MODEL_BUILD)/%.o: model/%.cpp model/*.h $(MODEL_BUILD)/logic/Vpll_ctrl__ALL.a
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

# one archive with the model and the Verilated logic, for pllmodel and the logic bench
$(MODEL_BUILD)/libpllmodel.a: $(patsubst %,$(MODEL_BUILD)/%.o,$(MODEL_LIBRARY)) $(MODEL_BUILD)/logic/Vpll_ctrl__ALL.a
	rm -f $@
	ar rcs $@ $(patsubst %,$(MODEL_BUILD)/%.o,$(MODEL_LIBRARY)) $(MODEL_BUILD)/logic/*.o

$(MODEL_BUILD)/pllmodel: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/libpllmodel.a
	$(CXX) -o $@ $^ -pthread

$(MODEL_BUILD)/test_%: $(MODEL_BUILD)/test_%.o $(MODEL_BUILD)/libpllmodel.a
	$(CXX) -o $@ $^ -pthread

model-test: model $(patsubst %,$(MODEL_BUILD)/%,$(MODEL_TESTS))
	@for test in $(MODEL_TESTS); do echo "$$test"; $(MODEL_BUILD)/$$test || exit 1; done
	@for file in tests/cases/model_params_missing_*.txt tests/cases/model_params_bad_*.txt; do \
	  if $(MODEL_BUILD)/pllmodel $$file >/dev/null 2>&1; then echo "pllmodel accepted $$file"; exit 1; fi; \
	done
	@echo "model-test: bad parameter files refused"
	$(MODEL_BUILD)/pllmodel tests/cases/model_params_step_band6.txt --step-ps 50 --ratio 16 \
	  --band 6 --ta-gain 4 --icp 8 --step-out $(MODEL_BUILD)/step_band6.txt >/dev/null
	@if $(MODEL_BUILD)/pllmodel tests/cases/model_params_step_band6.txt --step-ps 50 --ratio 16 \
	  --band 5 --ta-gain 4 --icp 8 --step-out $(MODEL_BUILD)/step_band5.txt 2>/dev/null; then \
	  echo "pllmodel ran the step on a band the file lacks"; exit 1; fi
	@echo "model-test: the step runs on the band it has and refuses one it lacks"
	@rm -f $(MODEL_BUILD)/noise_bad.txt $(MODEL_BUILD)/lock_bad.txt
	@for file in tests/cases/model_params_missing_r_ohm.txt tests/cases/model_params_bad_text_vhi_v.txt \
	    tests/cases/model_params_absent.txt; do \
	  if $(MODEL_BUILD)/pllmodel $$file --noise-out $(MODEL_BUILD)/noise_bad.txt \
	      --lock-out $(MODEL_BUILD)/lock_bad.txt >/dev/null 2>&1 || \
	      [ -e $(MODEL_BUILD)/noise_bad.txt ] || [ -e $(MODEL_BUILD)/lock_bad.txt ]; then \
	    echo "pllmodel wrote a spectrum or a lock trace from $$file"; exit 1; fi; \
	done
	@echo "model-test: --noise-out and --lock-out refuse missing and bad parameter files"

# shortest bench of each block once at the crossings of the specification's ranges, outside CI
# (make -j8 crossings runs them side by side)
CROSSING_CORNERS = ss_1v71_m40C ff_1v71_125C ss_1v71_125C_rclow ff_1v89_m40C_rchigh
CROSSING_BENCHES = ldo startup osc div tadet lpf cp
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),crossing-$(bench)-$(corner)))

.PHONY: crossings $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	@cat $(patsubst crossing-%,build/crossings/%.rows,$(CROSSING_RUNS))

$(CROSSING_RUNS): crossing-%: setup
	@mkdir -p build/crossings
	@bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2-); \
	$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1 || echo "failed: $$bench $$corner" >> build/crossings/$*.log; \
	{ echo "== $$bench $$corner"; grep -E "^($$bench |row |failed)" build/crossings/$*.log; } > build/crossings/$*.rows

# the temp_hold bench at the other end of each corner's supply, outside CI
SUPPLY_CORNERS = tt_1v71_27C tt_1v89_27C ss_1v89_125C ff_1v71_m40C
SUPPLY_RUNS = $(foreach corner,$(SUPPLY_CORNERS),temp-hold-$(corner))

.PHONY: temp-hold-supplies $(SUPPLY_RUNS)

temp-hold-supplies: $(SUPPLY_RUNS)
	@cat $(patsubst %,build/crossings/%.rows,$(SUPPLY_RUNS))

$(SUPPLY_RUNS): temp-hold-%: setup
	@mkdir -p build/crossings
	@$(SIGNOFF) sim benches/crossings.toml temp_hold --corner $* --out build/crossings/temp-hold-$* \
	  > build/crossings/temp-hold-$*.log 2>&1 || echo "failed: temp_hold $*" >> build/crossings/temp-hold-$*.log; \
	{ echo "== temp_hold $*"; grep -E "^(temp_hold |row |failed)" build/crossings/temp-hold-$*.log; } > build/crossings/temp-hold-$*.rows

# area estimate of every block from the netlists
.PHONY: area
area:
	$(PYTHON) benches/area.py

# detector layout: the drawn cell and its configuration, and the test cells of the drawing script
KLAYOUT_PYTHON ?= $(PYTHON)

.PHONY: layout signoff-tadet layout-test

layout: setup
	$(KLAYOUT_PYTHON) layout/pll_tadet.py

signoff-tadet: layout
	$(SIGNOFF) run signoff/tadet.toml

layout-test: setup
	$(KLAYOUT_PYTHON) layout/pll_tadet.py --test
	$(SIGNOFF) run tests/cases/layout/test.toml
