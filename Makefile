SIGNOFF ?= signoff
CONFIG := signoff/abaskew.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: loop test signoff plots bench-% clean

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# after make signoff: the lock transient and tuning plots of the datasheet
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot.py build/signoff/abaskew/spec/loop

clean:
	rm -rf build
