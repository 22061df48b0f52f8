# FROST

FROST is a self-calibrating third-order elliptic gm-C low-pass filter with a
200 MHz cutoff on IHP SG13G2. It is the anti-alias filter in front of the ADC
of a wireline receiver. Every integrator is an inverter-based class-AB
transconductor on sg13_hv devices. The main inverters run from a frequency
supply VF and the cross-coupled negative-resistance inverters from a Q supply
VQ. A master two-integrator VCO built from the same cells takes its Q supply
from a replica current generator, so its poles settle on the imaginary axis,
and a class-AB buffer copies that supply to the slave. At enable a 6-bit
successive-approximation search counts VCO edges over a window of the 25 MHz
clock, moves a string DAC that drives VF, and holds the code.

## 1. Block diagram

The signal path is the bottom row. The two tuning loops sit above it.

```
 vb ───────┬──────────────────────────────────────────┐
           │                                          │
 clk rst_n enable ─► search logic ─ code[5:0] ─► string DAC + F buffer ─► VF ─┬────────┬──────┐
           │          ▲   │ done error kick                                   │        │      │
           │          │   └──────────────► kick ─┐                            │        │      │
           │          └ vco_clk ◄─ slicer ◄─ master VCO (2 x gm) ◄────────────┘        │      │
           │                                     ▲ VQM (current fed)                   │      │
           └──► current generator ── 4 x I ──────┘──► Q buffer ──► VQ ──┐              │      │
                (regulated replica)                                     ▼              ▼      │
 inp/inn ───────────────────────────────────────────────────► slave ladder (8 x gm) ──► outp/outn   vcm
```

## 2. Results

The table below gives the figures of the sign-off run made by `.ci/run` on a
clean clone of commit b0275b8 (the circuits as committed now), from the
schematic of every block, since no block is drawn yet. Each figure comes from
the bench named in the limits file: calibrate (transient with the search
logic acting, then held-state .ac and .noise at the code found), vco_start
and the three loop benches. Power is judged at tt alone and the last column
is the slow corner at 100 C, where the code rails (design review, finding 6).

| Figure | Unit | tt | slow | fast | slow at 100 C |
|---|---|---|---|---|---|
| Rejection, 40 MHz against 500 MHz | dB | 48.2 | 47.5 | 49.3 | 41.4 |
| Cutoff after calibration | MHz | 200.4 | 201.3 | 199.3 | 189.3 |
| Code found |  | 29 | 45 | 22 | 63 |
| Calibration time | us | 3.91 | 3.91 | 3.91 | 3.91 |
| Passband error, 1 to 150 MHz | dB | 0.17 | 0.20 | 0.06 | 0.07 |
| THD, 200 mVpp at 40 MHz | dBc | -54.3 | -56.9 | -51.9 | -59.6 |
| Output noise, 1 to 200 MHz | uVrms | 236 | 221 | 277 | 276 |
| Power, both supplies | mW | 34.1 | 35.0 | 40.4 | 46.1 |
| VCO amplitude, codes 0 and 63 | mVpp | 393 to 536 | 368 to 470 | 498 to 810 | |
| VCO start time | ns | 295 to 409 | 491 to 505 | 260 to 278 | |
| Q supply settling | ns | 205 to 370 | 401 to 518 | 215 to 256 | |
| F buffer phase margin | deg | 68 | 66 | 69 | |
| Q buffer phase margin | deg | 73 | 71 | 74 | |
| Regulator phase margin | deg | 74 | 70 | 77 | |

The four fixed-seed mismatch samples at tt ended at 201.5, 249.9, 200.1 and
198.8 MHz. The sample at 249.9 MHz railed at code 63 (design notes, 1.14).
The logic bench ran 757 checks with no failure, the Icarus reset test left
no output unknown, and the stock OpenROAD flow routed the search logic with
no violation and 0.21 ns of setup and 0.12 ns of hold slack at its slow and
fast corners with a 5% derate. Every row not met stands in signoff/pending with its
records.

## 3. Getting started

FROST needs the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45, Verilator,
Icarus Verilog, KLayout's Python module in `$PYTHON_EXE`, OpenROAD-flow-scripts
in `$FLOW_HOME` and the sign-off command `signoff`. The sign-off command is
the project's sign-off. It judges every figure against the limits in
signoff/frost.limits.toml (the whole circuit, kind models) and
signoff/frost_core.limits.toml (the drawn core, kind analog), and only a run
whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that are all listed in signoff/pending.

On a fresh machine, the main job (the calibrate bench at the typical corner)
is run by

```
python3 -m pip install -r requirements.txt && make calibrate
```

and the tests by

```
make test
```

`bash .ci/run` installs what it uses, builds the co-simulation library and
the core's layout, runs the tests, then `signoff run` on
signoff/frost.toml and signoff/frost_core.toml, prints signoff/pending and
the CPU time of the whole run. Longer records are make targets outside CI:
`make vco-step`, `make mismatch-sweep` (20 fixed-seed draws of the master)
and `make layout-png`.

## 4. Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block |
| rtl/ | search logic, its d_cosim wrapper and build script |
| benches/ | ngspice decks, command benches and their scripts |
| model/ | measurement code in Python |
| layout/ | the core's klayout.db script and its picture script |
| flow/ | the OpenROAD flow script of the search logic |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest tests, with tests/cases/, tests/fixtures/ and tests/faults/ |
| doc/ | design review, design notes and the layout picture |
