#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build_cosim.sh : d_cosim library of the search logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/rtl
sources=("$root/rtl/frost_search_cosim.sv" "$root/rtl/frost_search.sv")

for tool in verilator ngspice c++; do
    command -v "$tool" >/dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done

# lint
verilator --lint-only -Wall --top-module frost_search_cosim "${sources[@]}"

# library
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after its first argument ending in .v.
ln -s "$root/rtl/frost_search_cosim.sv" frost_search_cosim.v

# Flags from the caller's environment would reach Verilator's make, so they
# are dropped. The library is built with -fpic -Os and no -march option.
env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
    ngspice vlnggen -- --top-module frost_search_cosim frost_search_cosim.v "$root/rtl/frost_search.sv" \
    </dev/null >vlnggen.log 2>&1 || true

# vlnggen exits 0 after a failed compile, so the library is checked here.
if [[ ! -s frost_search_cosim.so ]] || grep -q -- '-march=native' vlnggen.log; then
    cat vlnggen.log >&2
    echo "build_cosim: no usable frost_search_cosim.so, see $out/vlnggen.log" >&2
    exit 1
fi

# model card
# d_cosim opens a relative path from the simulator's working folder, never from
# the deck's, so the card is written here with the absolute path of this clone.
cat >frost_search_cosim_model.spice <<CARD
* frost_search_cosim_model.spice : written by rtl/build_cosim.sh
.model frost_search_sim d_cosim simulation="$out/frost_search_cosim.so" delay=100p
CARD

echo "build_cosim: $out/frost_search_cosim.so"
