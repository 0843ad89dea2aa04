PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check demo signoff start-from-rest clean

all: build

include mk/counter.mk
include mk/flow.mk
include mk/layout.mk

build: build/period_counter.vvp layout reduced

test:
	$(PYTHON) -m pytest -q

# Each configuration runs whole, all of them at once, because the oscillation bench alone sets the length of
# the biquad run. SIGNOFF OPEN (all misses pending) exits 0.
signoff: build
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: build test check-layout signoff

demo: build
	$(SIGNOFF) sim signoff/biquad.toml response oscillation --corner tt

# The oscillation bench with the comparator's offset budget inserted in both signs, and with none.
start-from-rest: build
	$(SIGNOFF) sim signoff/biquad.toml rest --corner tt --at offset=-0.01,0,0.01

clean:
	rm -rf build
