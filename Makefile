SIGNOFF ?= signoff
CONFIG := signoff/abaskew.toml
CORNER ?= tt
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
RTL := $(wildcard rtl/*.sv)
# the parameter package must be compiled before the blocks that import it
MODEL := model/abaskew_params.sv $(filter-out model/abaskew_params.sv,$(sort $(wildcard model/*.sv)))

.PHONY: loop test signoff plots bench-% clean lint reset-test logic-unit logic-bench model-cases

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

# the logic closed around the real-number model, one run per case of tests/cases/logic/cases.txt
logic-bench:
	mkdir -p build/tb
	$(IVERILOG) -g2012 -I tb -o build/tb/logic_tb.vvp -s logic_tb $(MODEL) $(RTL) tb/logic_tb.sv
	$(PYTHON) tb/logic_bench.py build/tb/logic_tb.vvp tests/cases/logic/cases.txt tests/cases/model/nominal_tt.txt --vvp $(VVP)

# the model's own cases on a parameter file (PARAMS), with the logic where the case needs it
PARAMS ?= tests/cases/model/nominal_tt.txt
model-cases:
	mkdir -p build/tb
	$(IVERILOG) -g2012 -I tb -o build/tb/model_tb.vvp -s model_tb $(MODEL) $(RTL) tb/model_tb.sv
	$(VVP) -n build/tb/model_tb.vvp +params=$(PARAMS) +case=step +band_a=4 +band_b=4 +trim=4 \
	    +vca=0.46 +vcb=0.38 +stop_ns=20 +temp=25 +edges=build/tb/step_edges.txt
	$(VVP) -n build/tb/model_tb.vvp +params=$(PARAMS) +case=cold +temp=25
	$(VVP) -n build/tb/model_tb.vvp +params=$(PARAMS) +case=relock +temp=25
	$(VVP) -n build/tb/model_tb.vvp +params=$(PARAMS) +case=ramp
