SIGNOFF ?= signoff
CONFIG := signoff/abaskew.toml
CORNER ?= tt
PYTHON ?= python3
BUILD := build/make

.PHONY: check test lint reset-test logic-unit logic-bench loop model signoff plots bench-% clean

# everything that CI runs: the tests, then every configuration through signoff run
check: test
	@status=0; \
	for config in signoff/*.toml; do \
		case "$$config" in *.limits.toml) continue ;; esac; \
		log=build/$$(basename "$$config" .toml).signoff.log; \
		mkdir -p build; \
		$(SIGNOFF) run "$$config" 2>&1 | tee "$$log"; \
		last=$$(grep -v '^[[:space:]]*$$' "$$log" | tail -n 1); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: lint logic-unit
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall -Irtl rtl/*.sv --top-module abaskew_logic
	yosys -q -p "read_slang rtl/*.sv; hierarchy -check -top abaskew_logic; proc; opt; check -assert; synth -top abaskew_logic"

reset-test:
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/reset.vvp -s reset_tb rtl/*.sv tb/reset_tb.sv
	vvp -n $(BUILD)/reset.vvp | tee $(BUILD)/reset.log
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/reset.log

logic-unit:
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/logic_unit.vvp -s logic_unit_tb rtl/*.sv tb/logic_unit_tb.sv
	vvp -n $(BUILD)/logic_unit.vvp | tee $(BUILD)/logic_unit.log
	@grep -q '^failures = 0$$' $(BUILD)/logic_unit.log

logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

# after make signoff: the lock transient and tuning plots of the datasheet
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot.py build/signoff/abaskew/spec/loop

clean:
	rm -rf build
