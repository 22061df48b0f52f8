# ----------------------------------------------------------------------------
# Makefile : FROST build, tests and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/frost.toml
COSIM   := build/rtl/frost_search_cosim.so
SOURCES := rtl/frost_search.sv rtl/frost_search_cosim.sv

.PHONY: all cosim layout extracted layout-png datasheet test calibrate merged-calibrate vco-start vco-step mismatch-sweep loops crossings envelope-coefficients forced-offset model-sweeps signoff clean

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

# Magic's netlist of the drawn core, then the same with each set of parallel
# fingers merged into one device (design notes 9.1)
extracted: build/extracted/frost_core_merged.spice

build/extracted/frost_core_merged.spice: build/gds/frost_core.gds layout/merge_fingers.py $(wildcard circuits/*.spice)
	signoff extract signoff/frost_core.toml frost_core
	python3 layout/merge_fingers.py build/extracted/frost_core.spice $@

layout-png: layout
	klayout -zz -r layout/plot_layout.py

# ---------------------------------------------------------------- datasheet
# results table and curves from the last sign-off run in build/signoff,
# named in every caption: make datasheet LABEL="sign-off run of <commit>"
datasheet:
	@test -n "$(LABEL)" || { echo "make datasheet: LABEL names the run" >&2; exit 1; }
	python3 doc/results_table.py build/signoff "$(LABEL)"
	python3 doc/plot_datasheet.py build/signoff/frost/spec "$(LABEL)"

# ---------------------------------------------------------------- tests
test: $(COSIM)
	python3 -m pytest -q -p no:cacheprovider tests

# ---------------------------------------------------------------- benches
calibrate: $(COSIM)
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

# calibrate at tt and its four samples on the merged core netlist, outside CI
merged-calibrate: $(COSIM) extracted
	signoff sim $(CONFIG) calibrate --corner tt --samples 4 -j 5 \
		-D core_netlist=build/extracted/frost_core_merged.spice --out build/merged_calibrate

vco-start:
	signoff sim $(CONFIG) vco_start --corner tt --samples 0

vco-step:
	signoff sim $(CONFIG) vco_step --corner tt,slow,fast -j 3 --samples 0

# master start-up over 20 fixed-seed draws, every figure kept in the log
mismatch-sweep:
	mkdir -p build
	signoff sim $(CONFIG) vco_start --corner tt --samples 20 -j 6 \
		--out build/mismatch_sweep > build/mismatch_sweep.log 2>&1; \
	status=$$?; cat build/mismatch_sweep.log; exit $$status

# F buffer in .ac, Q buffer and regulator on the running master
loops: layout
	signoff sim $(CONFIG) fbuf_loop qbuf_loop igen_loop --corner tt,slow,fast --samples 0 -j 2

# shortest bench of each block at the crossings of the specified ranges,
# every figure kept in the logs
CROSSINGS        := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ss_bcs,ff_wcs
CROSSING_BENCHES := dac_transfer fbuf_loop qbuf_loop igen_loop segments

crossings: $(COSIM) layout
	mkdir -p build/crossings
	status=0; \
	signoff sim benches/crossings/frost_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j 3 --out build/crossings/frost > build/crossings/frost.log 2>&1 || status=1; \
	signoff sim benches/crossings/frost_core_crossings.toml core_start --corner $(CROSSINGS) \
		--samples 0 -j 3 --out build/crossings/core > build/crossings/core.log 2>&1 || status=1; \
	cat build/crossings/frost.log build/crossings/core.log; exit $$status

# envelope model coefficients and the model against the transient, three
# corners, each figure kept in the log
envelope-coefficients:
	mkdir -p build
	signoff sim benches/schematic.toml envelope --corner tt,slow,fast --samples 0 -j 3 \
		--out build/envelope > build/envelope.log 2>&1; \
	status=$$?; cat build/envelope/spec/envelope/*/command.log; exit $$status

# vco_start on the schematic with three sigma of replica offset forced each
# way, each a patch applied to a copy of the sources; the copy's deck probes
# the master by its hierarchical name, as the schematic core is not flat
forced-offset:
	status=0; \
	for sign in plus minus; do \
		rm -rf build/forced/$$sign; mkdir -p build/forced/$$sign; \
		git archive HEAD | tar -x -C build/forced/$$sign; \
		patch -d build/forced/$$sign -p1 < tests/cases/forced_offset_$$sign.patch || status=1; \
		sed -i 's/xcore\.xvco_x\([pn]\)/xcore.xvco.x\1/g' build/forced/$$sign/benches/vco_start.sp; \
		( cd build/forced/$$sign && signoff sim benches/schematic.toml vco_start --corner tt --samples 0 \
			--out run ) > build/forced/$$sign.log 2>&1 || status=1; \
		cat build/forced/$$sign.log; \
	done; exit $$status

# model sweeps from one model bench run at tt, plots in doc/plots
model-sweeps: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_sweeps
	python3 model/plot_sweeps.py build/model_sweeps/spec/model/tt doc/plots

signoff: $(COSIM)
	signoff run $(CONFIG)

clean:
	rm -rf build
