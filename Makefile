SIGNOFF ?= signoff
CONFIG := signoff/abaskew.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
RTL := $(wildcard rtl/*.sv)

.PHONY: loop test signoff plots bench-% clean lint reset-test logic-unit

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

lint:
	verilator --lint-only -Wall -Irtl $(RTL) --top-module abaskew_logic
	yosys -q -p "read_slang $(RTL); hierarchy -check -top abaskew_logic; proc; opt; check -assert; synth -top abaskew_logic"

# a failed compile or run, or a missing figure line, fails the target
reset-test:
	mkdir -p build/tb
	$(IVERILOG) -g2012 -o build/tb/reset_tb.vvp -s reset_tb tb/reset_tb.sv $(RTL)
	$(VVP) -n build/tb/reset_tb.vvp > build/tb/reset_tb.log; status=$$?; cat build/tb/reset_tb.log; \
	    test $$status -eq 0 && grep -Eq '^reset_unknowns = [0-9]+$$' build/tb/reset_tb.log

logic-unit:
	mkdir -p build/tb
	$(IVERILOG) -g2012 -o build/tb/logic_unit_tb.vvp -s logic_unit_tb tb/logic_unit_tb.sv $(RTL)
	$(VVP) -n build/tb/logic_unit_tb.vvp > build/tb/logic_unit_tb.log; status=$$?; cat build/tb/logic_unit_tb.log; \
	    test $$status -eq 0 && grep -Eq '^cases = [0-9]+$$' build/tb/logic_unit_tb.log && \
	    grep -Eq '^failures = 0$$' build/tb/logic_unit_tb.log

# after make signoff: the lock transient and tuning plots of the datasheet
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot.py build/signoff/abaskew/spec/loop

clean:
	rm -rf build
