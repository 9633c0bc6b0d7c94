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
test: tests lock signoff pending

# The loop bench at one corner, e.g. make loop CORNER=ss_1v71_125C. Until the C++ loop model
# is built, signoff sim counts model_agreement as not measured and exits 1.
loop: setup
	@test -x build/model/pllmodel || echo "loop: build/model/pllmodel is not built, so loop.step_mismatch_pct (model_agreement) is not measured; the other loop rows are run and judged"
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=osc CORNER=ss_1v71_125C
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# loop bring-up with behavioural blocks, e.g. make loop-behavioural REAL="cp lpf"
loop-behavioural: setup
	$(PYTHON) benches/behavioural/swap.py $(REAL)

clean:
	rm -rf build
