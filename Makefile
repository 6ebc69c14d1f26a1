# =============================================================================
# Makefile    Build, benches and checks of the BOBRIQ PLL
# =============================================================================

CORNER ?= tt
N      ?= 20
CONFIG := signoff/bobriq.toml
JOBS   ?= 2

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

loop: model
	$(SIM) loop --corner $(CORNER)

# ---- plots from the last tt bench runs ---------------------------------------
plots: build/venv/bin/python
	$(MAKE) ring CORNER=tt
	$(MAKE) loop CORNER=tt N=20
	build/venv/bin/python doc/plots/make_plots.py build/signoff/bobriq.sim.ring/spec/ring/tt build/signoff/bobriq.sim.loop/spec/loop/tt doc/plots

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

# ---- whole sign-off ----------------------------------------------------------
signoff: model
	signoff run $(CONFIG)

clean:
	rm -rf build
