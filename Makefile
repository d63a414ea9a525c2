# ============================================================================
# Makefile - Retlag build, benches and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := ac thd noise power tap cmfb startup headroom

.PHONY: tap check test signoff lock clean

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

# Copy of the locked limits, for a developer's checkout beside shared/
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
