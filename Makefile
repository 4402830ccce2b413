SIGNOFF ?= signoff
CONFIG := signoff/abaskew.toml
CORNER ?= tt
PYTHON ?= python3
BUILD := build/make
IVERILOG ?= iverilog
VVP ?= vvp
RTL := $(wildcard rtl/*.sv)
# the parameter package must be compiled before the blocks that import it
MODEL := model/abaskew_params.sv $(filter-out model/abaskew_params.sv,$(sort $(wildcard model/*.sv)))

.PHONY: check test lint reset-test logic-unit logic-bench model-cases loop model signoff plots bench-% tables wires2x wires-run crossings line-seeds clean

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
	verilator --lint-only -Wall -Irtl $(RTL) --top-module abaskew_logic
	yosys -q -p "read_slang $(RTL); hierarchy -check -top abaskew_logic; proc; opt; check -assert; synth -top abaskew_logic"

# a failed compile or run, or a missing figure line, fails the target
reset-test:
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/reset_tb.vvp -s reset_tb tb/reset_tb.sv $(RTL)
	$(VVP) -n $(BUILD)/reset_tb.vvp > $(BUILD)/reset_tb.log; status=$$?; cat $(BUILD)/reset_tb.log; \
	    test $$status -eq 0 && grep -Eq '^reset_unknowns = [0-9]+$$' $(BUILD)/reset_tb.log

logic-unit:
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/logic_unit_tb.vvp -s logic_unit_tb tb/logic_unit_tb.sv $(RTL)
	$(VVP) -n $(BUILD)/logic_unit_tb.vvp > $(BUILD)/logic_unit_tb.log; status=$$?; cat $(BUILD)/logic_unit_tb.log; \
	    test $$status -eq 0 && grep -Eq '^cases = [0-9]+$$' $(BUILD)/logic_unit_tb.log && \
	    grep -Eq '^failures = 0$$' $(BUILD)/logic_unit_tb.log

logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic

# the model's own cases on a parameter file (PARAMS), with the logic where the case needs it
PARAMS ?= tests/cases/model/nominal_tt.txt
model-cases:
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -I tb -o $(BUILD)/model_tb.vvp -s model_tb $(MODEL) $(RTL) tb/model_tb.sv
	$(VVP) -n $(BUILD)/model_tb.vvp +params=$(PARAMS) +case=step +band_a=4 +band_b=4 +trim=4 \
	    +vca=0.46 +vcb=0.38 +stop_ns=20 +temp=25 +edges=$(BUILD)/step_edges.txt
	$(VVP) -n $(BUILD)/model_tb.vvp +params=$(PARAMS) +case=cold +temp=25
	$(VVP) -n $(BUILD)/model_tb.vvp +params=$(PARAMS) +case=relock +temp=25
	$(VVP) -n $(BUILD)/model_tb.vvp +params=$(PARAMS) +case=ramp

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

# result tables of the datasheet and the README from the report of a whole signoff run, named by RUN
# (make tables RUN="whole .ci/run on revision abc1234, 8 cores")
REPORT ?= build/signoff/abaskew/report.json
tables:
	@test -n "$(RUN)" || { echo 'make tables needs RUN="the run that made $(REPORT)"'; exit 1; }
	$(PYTHON) doc/tables.py '$(RUN)' --report $(REPORT) --config $(CONFIG)

# margins with doubled wire loads
WIRES := build/wires
WIRES1X ?=
WIRES_BENCHES ?=
JOBS ?= 2
WIRES_MAKE = make wires2x$(if $(WIRES_BENCHES), WIRES_BENCHES="$(WIRES_BENCHES)")$(if $(WIRES1X), WIRES1X=$(WIRES1X))

wires2x:
	mkdir -p $(WIRES)
	@if [ -n "$(WIRES1X)" ]; then echo "1x figures from $(WIRES1X)"; \
	elif [ -f $(WIRES)/1x/run.txt ]; then echo "1x figures from the run kept in $(WIRES)/1x"; \
	else $(MAKE) --no-print-directory wires-run SCALE=1x; fi
	$(MAKE) --no-print-directory wires-run SCALE=2x
	$(PYTHON) doc/margins.py --config $(CONFIG) --base $(or $(WIRES1X),$(WIRES)/1x) --doubled $(WIRES)/2x \
	    --command '$(WIRES_MAKE)' --out $(WIRES)/wires2x.rst
	cp $(WIRES)/wires2x.rst doc/wires2x.rst

# one run of the rows at one wire scale
WIRES_RUN = $(if $(WIRES_BENCHES),$(SIGNOFF) sim $(CONFIG) $(WIRES_BENCHES),$(SIGNOFF) run $(CONFIG) --only spec) \
	-D wires=$(SCALE) -j $(JOBS) --out $(WIRES)/$(SCALE)
wires-run:
	rm -rf $(WIRES)/$(SCALE)
	( $(WIRES_RUN); echo $$? > $(WIRES)/$(SCALE).status ) 2>&1 | tee $(WIRES)/$(SCALE).log; \
	    status=$$(cat $(WIRES)/$(SCALE).status); test $$status -le 1 || exit $$status; \
	    printf 'revision = %s\ncommand = %s\ndate = %s\nbenches = %s\n' "$$(git describe --always --dirty)" \
	        '$(strip $(WIRES_RUN))' "$$(date -u '+%Y-%m-%d %H:%M UTC')" '$(or $(WIRES_BENCHES),all)' > $(WIRES)/$(SCALE)/run.txt

# block benches at the crossings of the specification's ranges
CROSSING_BENCHES = $(shell $(PYTHON) doc/crossings.py benches $(CONFIG))
CROSSINGS = $(shell $(PYTHON) doc/crossings.py names)
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench).$(crossing).status))

crossings:
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j $(JOBS) CROSSING_BENCHES="$(CROSSING_BENCHES)" $(CROSSING_RUNS)
	printf 'revision = %s\ncommand = %s\ndate = %s\n' "$$(git describe --always --dirty)" \
	    'make crossings CROSSING_BENCHES="$(CROSSING_BENCHES)"' "$$(date -u '+%Y-%m-%d %H:%M UTC')" > build/crossings/run.txt
	$(PYTHON) doc/crossings.py table build/crossings $(CROSSING_BENCHES) --out build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# one bench at one crossing
build/crossings/%.status:
	@mkdir -p $(@D)
	@crossing=$(patsubst .%,%,$(suffix $*)); start=$$(date +%s); \
	    echo "$(basename $*) at $$crossing"; \
	    $(SIGNOFF) sim $(CONFIG) $(basename $*) $$($(PYTHON) doc/crossings.py args $$crossing) -j 1 \
	        --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	    status=$$?; echo "status = $$status" > $@; echo "seconds = $$(( $$(date +%s) - start ))" >> $@

# bench line's seeds on every band at the three VC levels, judged together in build/line-seeds/CORNER/results.txt
# Each band is a run of the bench of its own, because the bench's 15 minute time-out holds one band
# but not all eight.
LINE_SEEDS = build/line-seeds/$(CORNER)
LINE_SEEDS_BANDS := 0 1 2 3 4 5 6 7

line-seeds:
	rm -rf $(LINE_SEEDS)
	mkdir -p $(LINE_SEEDS)
	@start=$$(date +%s); revision=$$(git describe --always --dirty); began=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	$(MAKE) --no-print-directory -j $(JOBS) $(foreach band,$(LINE_SEEDS_BANDS),$(LINE_SEEDS)/band$(band).status); \
	{ printf 'revision = %s\ncommand = %s\ndate = %s\ncorner = %s\nseconds = %s\n' "$$revision" \
	    'make line-seeds CORNER=$(CORNER) JOBS=$(JOBS)' "$$began" '$(CORNER)' "$$(( $$(date +%s) - start ))"; \
	  cat $(foreach band,$(LINE_SEEDS_BANDS),$(LINE_SEEDS)/band$(band).status); \
	  $(PYTHON) bench/line.py merge $(foreach band,$(LINE_SEEDS_BANDS),$(LINE_SEEDS)/band$(band)/spec/line/$(CORNER)/seed_reads.json) 2>&1; \
	  echo "merge_status = $$?"; \
	  grep -h "line bench failed" $(foreach band,$(LINE_SEEDS_BANDS),$(LINE_SEEDS)/band$(band)/spec/line/$(CORNER)/command.log) 2>/dev/null; \
	  } > $(LINE_SEEDS)/results.txt; \
	cat $(LINE_SEEDS)/results.txt

# one band of the seeds
$(LINE_SEEDS)/band%.status:
	@echo "line seeds on band $* at $(CORNER)"; start=$$(date +%s); \
	    $(SIGNOFF) sim $(CONFIG) line --corner $(CORNER) -D line_points=band$* -j 1 --out $(LINE_SEEDS)/band$* \
	        > $(LINE_SEEDS)/band$*.log 2>&1; \
	    status=$$?; { echo "band$*_status = $$status"; echo "band$*_seconds = $$(( $$(date +%s) - start ))"; } > $@

clean:
	rm -rf build
