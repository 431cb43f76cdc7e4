# Abesin: build, benches and tests. `make check` is what CI runs.
SIGNOFF ?= signoff
CONFIG  := signoff/abesin.toml
PYTHON  ?= python3

.PHONY: all rtl check test sine trim cmp dc ac noise loop startup scale-sweep logic clean

all: rtl

# The search logic, compiled for d_cosim (Icarus) and for its own benches.
rtl: build/rtl/abesin_search.vvp

build/rtl/abesin_search.vvp: rtl/abesin_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The project's own tests: the measurement code and the search logic's benches.
test: rtl
	$(PYTHON) -m pytest -q tests

# Everything CI runs: build, tests, the whole sign-off, then the pending list.
check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# One bench at typical, while working (e.g. make sine).
sine trim cmp dc ac noise loop startup: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# The recorded scale-code sweep at each corner: writes runs/scale_sweep_CORNER.txt.
# The chosen codes stand in signoff/scale_code.spice.
SWEEP_CORNERS ?= tt ss_cold ff_hot
scale-sweep: rtl
	mkdir -p runs
	for corner in $(SWEEP_CORNERS); do \
	  { echo "# make scale-sweep: sine bench at $$corner, Iin = +-Ib/2, 200 kHz, one run per SCALE code"; \
	    echo "# (signoff sim $(CONFIG) sine --corner $$corner --samples 0 --at scale_force=0..15), $$(date -u +%F)"; \
	    $(SIGNOFF) sim $(CONFIG) sine --corner $$corner --samples 0 \
	      --at scale_force=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 | grep '^sine'; } > runs/scale_sweep_$$corner.txt; \
	  cat runs/scale_sweep_$$corner.txt; \
	done

clean:
	rm -rf build
