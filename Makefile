# ----------------------------------------------------------------------------
# Makefile : FROST build, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/frost.toml
COSIM   := build/rtl/frost_search_cosim.so
SOURCES := rtl/frost_search.sv rtl/frost_search_cosim.sv

.PHONY: all cosim test calibrate vco-start loops signoff clean

all: cosim

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

$(COSIM): $(SOURCES) rtl/build_cosim.sh
	bash rtl/build_cosim.sh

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
