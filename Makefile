# ----------------------------------------------------------------------------
# Makefile : FROST build, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/frost.toml
COSIM   := build/rtl/frost_search_cosim.so
SOURCES := rtl/frost_search.sv rtl/frost_search_cosim.sv

.PHONY: all cosim layout layout-png test calibrate vco-start loops signoff clean

all: cosim layout

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

$(COSIM): $(SOURCES) rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# ---------------------------------------------------------------- layout
layout: build/gds/frost_core.gds

# also writes build/gds/frost_gm.gds
build/gds/frost_core.gds: layout/frost_core.py
	$${PYTHON_EXE:-python3} layout/frost_core.py

layout-png: layout
	klayout -zz -r layout/plot_layout.py

# ---------------------------------------------------------------- tests
test: $(COSIM)
	python3 -m pytest -q -p no:cacheprovider tests

# ---------------------------------------------------------------- benches
calibrate: $(COSIM)
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

vco-start:
	signoff sim $(CONFIG) vco_start --corner tt --samples 0

loops:
	signoff sim $(CONFIG) fbuf_loop --corner tt
	signoff sim $(CONFIG) qbuf_loop --corner tt
	signoff sim $(CONFIG) igen_loop --corner tt

signoff: $(COSIM)
	signoff run $(CONFIG)

clean:
	rm -rf build
