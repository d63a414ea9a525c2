# ============================================================================
# Makefile - Retlag build, benches and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac thd noise power tap cmfb startup headroom
CORNERS := tt ss ff sf fs

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: deps layout rules tap check test signoff lock clean section sensor settling neighbours thd-cold

# Python packages that the trim procedure, the benches and the layout import
deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# Drawn section and the project's own measurement of two kit rules on it
layout: deps
	$(PYTHON) layout/section.py

rules: layout
	$(PYTHON) layout/kitrules.py build/layout/section.gds section

# Main job: trim and characterise the tap at typical. signoff sim exits 1 for
# a missed row and for a run that gave no figure alike, so its table tells the
# two apart: a finished run with missed rows exits 0, any other end fails.
TYPICAL_RUNS := build/typical

tap: layout
	@$(SIGNOFF) sim signoff/retlag.toml $(TYPICAL) --corner tt --samples 0 --out $(TYPICAL_RUNS); \
	status=$$?; table=$(TYPICAL_RUNS)/spec/table.md; \
	if [ $$status -eq 0 ]; then exit 0; fi; \
	if [ $$status -ne 1 ] || [ ! -s $$table ]; then \
		echo "make tap: FAILED, signoff sim exited $$status"; exit 2; fi; \
	if awk -F'|' 'NR > 2 && $$9 !~ /^ *(met|missed)/' $$table | grep -q .; then \
		echo "make tap: FAILED, a row has no figure (see $$table)"; exit 2; fi; \
	echo "make tap: finished; the rows marked missed are open in signoff/pending"

# Tests, the kit rules, then every configuration whole
check: test rules signoff

test: deps
	$(PYTHON) -m pytest -q

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# One-off runs of the design review, results kept in doc/design_review.rst
section:
	$(SIGNOFF) sim signoff/retlag.toml section --corner tt --schematic

sensor:
	$(SIGNOFF) sim signoff/retlag.toml sensor --schematic -j 2 \
		--corner $(shell echo $(CORNERS) | tr " " ,) \
		--at vdd=1.08,1.32 --at temp=-20,85 --out build/sensor

settling:
	$(SIGNOFF) sim signoff/retlag.toml settling -j 5 \
		--corner $(shell echo $(CORNERS) | tr " " ,) --out build/settling

neighbours: layout
	$(SIGNOFF) sim signoff/retlag.toml neighbours --corner tt

thd-cold: layout
	$(SIGNOFF) sim signoff/retlag.toml thd --corner tt --at temp=-20 --samples 0

# Copy of the locked limits, for a developer's checkout beside shared/
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache

# Datasheet plots, each from its own runs with both sections extracted. signoff
# sim also exits 1 when a row is missed, as thd is at sf, so exit code 1 is let
# through and doc/plots.py refuses any run that did not finish.
.PHONY: datasheet

DATASHEET  := build/datasheet
AMPLITUDES := 0.025,0.035,0.05,0.07,0.1

datasheet: layout
	$(SIGNOFF) sim signoff/retlag.toml ac --corner tt,ss,ff,sf,fs --samples 0 -j 2 \
		--at vdd=1.2 --at temp=-20,0,27,55,85 --out $(DATASHEET)/ac || test $$? -eq 1
	$(SIGNOFF) sim signoff/retlag.toml thd --corner tt,sf --samples 0 -j 2 \
		--at amplitude=$(AMPLITUDES) --out $(DATASHEET)/thd || test $$? -eq 1
	$(SIGNOFF) sim signoff/retlag.toml noise model --corner tt --samples 0 -j 2 \
		--at temp=27 --out $(DATASHEET)/noise || test $$? -eq 1
	PYTHONPATH=. $(PYTHON) doc/plots.py $(DATASHEET)

# Long model records, each written into its own part of doc/records.md
.PHONY: record-yield record-temperature record-noise

record-yield record-temperature record-noise: record-%: layout
	PYTHONPATH=. SIGNOFF=$(SIGNOFF) $(PYTHON) bench/records.py $*
