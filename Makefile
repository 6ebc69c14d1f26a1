# =============================================================================
# Makefile    Build, benches and checks of the BOBRIQ PLL
# =============================================================================

CORNER ?= tt
N      ?= 20
CONFIG := signoff/bobriq.toml
JOBS   ?= 2
FULL   ?= 0

SIM      = BOBRIQ_RATIO=$(N) signoff sim $(CONFIG)

.PHONY: all model check ring divider loop plots signoff clean

all: model

# ---- measurement code --------------------------------------------------------
model:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j $(JOBS)

check: model
	ctest --test-dir build/model --output-on-failure

# ---- benches at one corner ---------------------------------------------------
ring: model
	$(SIM) ring --corner $(CORNER)

divider: model
	$(SIM) divider --corner $(CORNER)

# FULL=1 adds the whole transistor loop from 200 ps of error, about an hour
# of CPU at one corner.
loop: model
	LOOP_FULL=$(FULL) $(SIM) loop --corner $(CORNER)

# ---- plots from the last tt bench runs ---------------------------------------
# The ring and loop benches run side by side, the ring with four points at a
# time and the loop with two runs. A line is printed as each simulation ends.
RING_RUN := build/signoff/bobriq.sim.ring/spec/ring/tt
LOOP_RUN := build/signoff/bobriq.sim.loop/spec/loop/tt

plots: model build/venv/bin/python
	@mkdir -p build/plots; : > build/plots/seen; touch build/plots/stamp; \
	RING_JOBS=4 BOBRIQ_RATIO=20 signoff sim $(CONFIG) ring --corner tt > build/plots/ring.out 2>&1 & ring=$$!; \
	LOOP_JOBS=2 LOOP_FULL=0 BOBRIQ_RATIO=20 signoff sim $(CONFIG) loop --corner tt > build/plots/loop.out 2>&1 & loop=$$!; \
	start=$$(date +%s); \
	for poll in $$(seq 1 1440); do \
	    running=0; kill -0 $$ring 2>/dev/null && running=1; kill -0 $$loop 2>/dev/null && running=1; \
	    for log in $$(find $(RING_RUN) $(LOOP_RUN) -type f -name '*log*' -newer build/plots/stamp 2>/dev/null | \
	        xargs -r grep -l 'Total analysis time' | sort); do \
	        grep -qxF "$$log" build/plots/seen && continue; echo "$$log" >> build/plots/seen; \
	        printf '%4ds  %s  %s CPU-s\n' $$(( $$(date +%s) - start )) "$${log#build/signoff/bobriq.sim.}" \
	            "$$(awk '/Total analysis time/ { s += $$NF } END { printf "%.0f", s }' "$$log")"; \
	    done; \
	    [ $$running -eq 1 ] || break; sleep 5; \
	done; \
	status=0; wait $$ring || { echo "ring bench failed, see build/plots/ring.out"; status=1; }; \
	wait $$loop || { echo "loop bench failed, see build/plots/loop.out"; status=1; }; \
	tail -n 3 build/plots/ring.out build/plots/loop.out; exit $$status
	build/venv/bin/python doc/plots/make_plots.py $(RING_RUN) $(LOOP_RUN) doc/plots

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

# ---- whole sign-off ----------------------------------------------------------
signoff: model
	signoff run $(CONFIG)

clean:
	rm -rf build
