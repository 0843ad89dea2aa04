PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check demo signoff start-from-rest crossings cpu-probe clean

all: build

include mk/counter.mk
include mk/flow.mk
include mk/layout.mk
include mk/model.mk

build: build/period_counter.vvp layout reduced ota-cells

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

check: build test check-layout check-ota-layout check-wiring signoff

demo: build
	$(SIGNOFF) sim signoff/biquad.toml response oscillation --corner tt

# Start from rest with the comparator's offset budget in both signs at the two extreme corners, the four runs
# at once.
start-from-rest: build
	$(SIGNOFF) sim signoff/biquad.toml rest --corner ss_cold,ff_hot --at offset=-0.01,0.01 -j 4

# Each block bench at the crossings of the supply, temperature and passive ranges, outside CI. Both runs go
# through even when the first misses a row, so that every crossing is recorded.
CROSSING_BENCHES := bias clkgen_timing switch_rc decision offset stability

crossings:
	@status=0; \
	$(SIGNOFF) sim benches/blocks/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ss_bcs,ff_wcs -j 2 \
	  --out build/crossings/range || status=1; \
	$(SIGNOFF) sim benches/blocks/crossings.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.08 -j 2 \
	  --out build/crossings/low_supply || status=1; \
	exit $$status

# CPU of a test-mode clock: the first 40 clocks of the oscillation bench at one corner, outside CI. Compare
# settings only with runs made side by side on one machine, because the seconds vary with the load.
CORNER ?= ss_cold

cpu-probe: build
	$(SIGNOFF) sim signoff/biquad.toml probe --corner $(CORNER) --samples 0 --out build/cpu-probe/$(CORNER)

clean:
	rm -rf build
