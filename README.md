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

The table below gives the figures of a sign-off run (`signoff run
signoff/frost.toml` from `.ci/run`) on a clean clone of commit 1d8255a, from
the schematic of every block. The circuits of that commit are the ones
committed now, apart from the master's capacitors, which were trimmed for
the extracted core and then set back. The run was stopped after its
calibrate, loop, vco_start, segments and logic benches had finished, so
vco_step at slow and fast and dac_transfer at fast come from the block runs
named in the design notes. Slow at 100 C is the cutoff_slow_hot row, where
the range bit takes the segments out.

| Figure | Unit | Limit | tt | slow | fast | slow at 100 C |
|---|---|---|---|---|---|---|
| Rejection, 40 MHz against 500 MHz | dB | >= 30 | 45.2 | 45.5 | 47.2 | 42.4 |
| Cutoff after calibration | MHz | 190 to 210 | 195.8 | 198.7 | 196.6 | 198.8 |
| Code found, segments out |  |  | 36, no | 51, no | 28, no | 54, yes |
| Calibration time | us | <= 4.0 | 3.63 | 3.63 | 3.63 | 3.63 |
| Passband error, 1 to 150 MHz | dB | <= 1.0 | 0.26 | 0.08 | 0.17 | 0.13 |
| THD, 200 mVpp at 40 MHz | dBc | <= -38 | -52.9 | -57.1 | -49.1 | -55.3 |
| Output noise, 1 to 200 MHz | uVrms | <= 400 | 235.7 | 223.6 | 280.8 | |
| Power, both supplies | mW | <= 50 | 36.0 | 37.4 | 43.3 | |
| F buffer phase margin | deg | >= 50 | 67.0 | 65.9 | 68.0 | |
| Q buffer phase margin | deg | >= 50 | 16.6 | 28.9 | 21.2 | |
| Regulator phase margin | deg | >= 50 | 0.7 | -1.8 | 2.1 | |
| Segment speed-up, cutoff ratio |  | 1.15 to 1.21 | 1.183 | 1.191 | 1.174 | |
| Master-slave tracking between segment states | % | +/-1 | 0.23 | 0.27 | 0.21 | |

The four fixed-seed mismatch samples at tt ended at 196.3, 193.5, 197.7
and 193.1 MHz. Sample 2 ended with error set, because its master stops after
the kicks. The master's start-up misses its rows at every corner: it dies
after each kick and recovers slowly, so vco_start gives no settled figure at
tt code 0, slow and fast code 63, and vco_step needs 109 to 224 ns at tt to
settle against the 120 ns before a window. The Q buffer and regulator
margins are low once the loop benches keep the path through VQM (design
notes, section 7). The logic bench ran 965 checks with no failure, the
Icarus reset test left no output unknown, and the stock OpenROAD flow routed
the search logic with no violation and 0.37 ns of setup and 0.12 ns of hold
slack at its slow and fast corners with a 5% derate. The string DAC gives
VF of 1.858 to 2.699 V at tt with gm steps of at most 1.39% (slow). Every
row not met stands in signoff/pending with its records.

The drawn core (signoff/frost_core.toml) is DRC-clean and LVS-matched with
135 devices, and its extracted netlist starts the master at every corner
(core_start, 150 to 800 mVpp). The planted layout fault, a mirror drain on
the wrong net, is caught by LVS. The whole-circuit benches now run the
extracted core with the master's wiring trim. At tt, calibrate on the
extracted core found code 37 and a cutoff of 198.75 MHz, with 47.0 dB of
rejection, -45.9 dBc of THD, 238.8 uVrms of noise and 37.0 mW (signoff sim,
tt, design notes section 2.1). The table above is from the schematic core
until a whole run on the extracted core is made.

![frost_core layout](doc/frost_core_layout.png)

A whole `.ci/run` on a clean clone was not run for the commit as it stands.
Every transient bench now steps trapezoidally at most 100 ps at reltol
1e-3, which halves its CPU time and moves no figure by more than a tenth of
its margin against reltol 1e-4 (design notes, section 2.1). From the runs at
tt, a whole run is estimated at about 13,300 CPU seconds, still over the
12,000 CPU-second aim that fits 120 minutes on 2 cores (design notes,
section 9).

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
`make vco-step`, `make mismatch-sweep` (20 fixed-seed draws of the master),
`make crossings` (each block's shortest bench at the crossings of the
specified ranges) and `make layout-png`.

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
