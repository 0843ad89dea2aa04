PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check demo signoff start-from-rest clean

all: build

include mk/counter.mk
include mk/flow.mk

build: build/period_counter.vvp

test:
	$(PYTHON) -m pytest -q

# Each configuration runs whole; SIGNOFF OPEN (all misses pending) exits 0.
signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: build test signoff

demo: build
	$(SIGNOFF) sim signoff/biquad.toml response oscillation --corner tt

# The oscillation bench with the comparator's offset budget inserted in both signs, and with none.
start-from-rest: build
	$(SIGNOFF) sim signoff/biquad.toml rest --corner tt --at offset=-0.01,0,0.01

clean:
	rm -rf build
