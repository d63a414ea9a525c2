# ============================================================================
# Makefile - Retlag build, benches and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac thd noise power tap cmfb startup headroom

.PHONY: deps tap check test signoff lock clean section neighbours thd-cold

# Python packages that the trim procedure and the benches import
deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

# Main job: trim and characterise the tap at typical
tap: deps
	$(SIGNOFF) sim signoff/retlag.toml $(TYPICAL) --corner tt --samples 0

# Tests, then every configuration whole
check: test signoff

test: deps
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# One-off runs of the design review, results kept in doc/design_review.rst
section:
	$(SIGNOFF) sim signoff/retlag.toml section --corner tt

neighbours:
	$(SIGNOFF) sim signoff/retlag.toml neighbours --corner tt

thd-cold:
	$(SIGNOFF) sim signoff/retlag.toml thd --corner tt --at temp=-20 --samples 0

# Copy of the locked limits, for a developer's checkout beside shared/
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
