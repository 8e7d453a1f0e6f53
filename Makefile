PYTHON ?= python3
BATCH ?= core
TIMES = build/times.txt
TIMED = /usr/bin/time -a -o $(TIMES) -f

.PHONY: test pytest cells check signoff views report clean

test:
	@mkdir -p build && rm -f $(TIMES)
	$(MAKE) pytest cells signoff; status=$$?; $(MAKE) --no-print-directory report; exit $$status

pytest:
	@mkdir -p build
	$(TIMED) "pytest                 wall %e s  cpu %U+%S s" $(PYTHON) -m pytest -q

cells:
	@mkdir -p build
	$(TIMED) "cells $(BATCH)             wall %e s  cpu %U+%S s" $(PYTHON) -m itera cells --batch $(BATCH)

check: cells
	$(PYTHON) -m itera check --batch $(BATCH)

signoff:
	@mkdir -p build
	$(TIMED) "signoff run $(BATCH)       wall %e s  cpu %U+%S s" signoff run signoff/$(BATCH).toml

views:
	cp build/lef/*.lef lef/

report:
	@echo "--- signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending || true
	@echo "--- $(TIMES)"; cat $(TIMES) 2>/dev/null || true

clean:
	rm -rf build
