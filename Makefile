# ============================================================================
# Makefile - Retlag build, benches and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac thd noise power tap cmfb startup headroom

.PHONY: tap check test signoff lock clean section neighbours thd-cold noise-hot

# Main job: trim and characterise the tap at typical
tap:
	$(SIGNOFF) sim signoff/retlag.toml $(TYPICAL) --corner tt --samples 0

# Tests, then every configuration whole
check: test signoff

test:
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

noise-hot:
	$(SIGNOFF) sim signoff/retlag.toml noise --corner ss --samples 0

# Copy of the locked limits, for a developer's checkout beside shared/
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
