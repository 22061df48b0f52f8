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

The datasheet (doc/datasheet.rst) gives every row with its least, typical
and greatest figure, its margin and the source of each figure, with the
main curves. The table below gives the main figures of the same sign-off
run (`signoff run signoff/frost.toml` from `.ci/run`) on a clean clone of
commit 79850f5. Every whole-circuit bench in it runs the extracted core
(master VCO, current generator and one slave cell) with the schematics of
the other blocks. Slow is ss at 0 C and 3.0 V, fast is ff at 100 C and
3.6 V. Slow at 100 C is the cutoff_slow_hot row, where the range bit takes
the segments out.

| Figure | Unit | Limit | tt | slow | fast | slow at 100 C |
|---|---|---|---|---|---|---|
| Rejection, 40 MHz against 500 MHz | dB | >= 30 | 47.0 | 42.7 | 48.7 | 42.9 |
| Cutoff after calibration | MHz | 190 to 210 | 199.0 | **224.3** | 198.8 | 198.9 |
| Code found, segments out |  |  | 37, no | 60, no | 29, no | 55, yes |
| Calibration time | us | <= 4.0 | 3.63 | 3.63 | 3.63 | 3.63 |
| Passband error, 1 to 150 MHz | dB | <= 1.0 | 0.10 | 0.11 | 0.30 | 0.09 |
| THD, 200 mVpp at 40 MHz | dBc | <= -38 | -45.5 | -51.7 | -44.6 | -45.0 |
| Output noise, 1 to 200 MHz | uVrms | <= 400 | 239.0 | 213.0 | 281.0 | 284.3 |
| Power, both supplies (row at tt) | mW | <= 50 | 37.1 | 50.4 | 44.3 | 39.2 |
| F buffer phase margin | deg | >= 50 | 65.7 | 64.3 | 66.7 | |
| Q buffer phase margin | deg | >= 50 | **21.4** | **26.1** | **17.3** | |
| Regulator phase margin | deg | >= 50 | **-0.7** | **-4.6** | **1.1** | |
| Model cutoff against the transistor ladder | % | <= 3 | 0.25 | 0.22 | 0.25 | |
| Model dynamic range (stretch) | dB | >= 50 | 59.6 | 60.3 | 56.7 | |
| Segment speed-up, cutoff ratio |  | 1.15 to 1.21 | 1.171 | 1.178 | 1.163 | |
| VF at code 0 and 63 | V | 1.84 to 1.88, 2.68 to 2.72 | 1.860, 2.699 | 1.861, 2.701 | 1.855, 2.692 | |
| Largest gm step between codes | % | <= 1.6 | 1.27 | 1.41 | 1.20 | |

Figures in bold miss their rows. The four fixed-seed mismatch samples at tt
ended at 198.1, 200.0, 199.0 and 198.4 MHz, all at code 37 with error
clear. At the slow corner the master stops for 50 to 100 ns after each
trial kick, so every window reads slow and the search climbs to code 60
(design notes 1.34 and 1.36). The same cause leaves the master's start-up
rows unmet: vco_start settles only at fast (573 and 708 mVpp, starting in
327 to 491 ns against 300 ns), and vco_step settles the frequency within
120 ns only at tt. The Q buffer and regulator margins are low because
their loops close through VQM (design notes, section 7). The logic bench
ran 965 checks with no failure, the Icarus reset test left no output
unknown, and the stock OpenROAD flow routed the search logic with no
violation and 0.326 ns of setup and 0.112 ns of hold slack at its slow
and fast corners with a 5% derate. Every row not met stands in
signoff/pending with its records.

The three planted faults of this configuration were each caught by the
same run: a ladder capacitor at the wrong size by the model's cutoff
agreement, an F buffer divider at six times its resistance by the F
buffer's margin, and an off-by-one bit trial by the logic bench (design
notes, section 11). The drawn core (signoff/frost_core.toml) is DRC-clean
and LVS-matched, its extracted netlist meets core_vco_starts at every
corner, and its planted layout fault, a mirror drain on the wrong net, is
caught by LVS.

![frost_core layout](doc/frost_core_layout.png)

That run took 2,044 s of wall time on 8 cores, and the times that
`.ci/run` prints give 12,418 s of user and 77 s of system time for its
children, 12,494 CPU seconds, over the 12,000 that fit 120 minutes on 2
cores. A second `.ci/run` on a clean clone of commit d65c75d, whose
circuits, benches and figures are the same (later commits change only
documents), passed in 1,854 s with 11,187 s of user and 69 s of system
time, 11,256 CPU seconds, under it. A third run, of commit 6003e10 (the
same circuits, with the benches' vcm reference placed from frost_inv and
equal figures), passed in 1,984 s with 11,957 CPU seconds, 43 s under it.
The eight calibrate transients took 610 to 716 CPU seconds each in the
second run and 715 to 822 s in the first, so the same work varies by
about 10% from run to run on this machine, and the aim is met without
margin (design notes, section 9). Every transient bench steps
trapezoidally at most 100 ps at reltol 1e-3 with KLU (design notes,
sections 2.1 and 2.2).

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
`make loops` (the three supply loops at the three corners), `make crossings`
(each block's shortest bench at the crossings of the specified ranges),
`make envelope-coefficients` (the envelope model's coefficients from the
schematic, with the model against the transient), `make forced-offset`
(vco_start with three sigma of replica offset forced each way, as patches
on a copy), `make model-sweeps` (the model's two-tone and dynamic range
plots), `make layout-png`, and `make datasheet LABEL="..."`, which
draws the datasheet's results table and curves from the last sign-off run
in build/signoff.

## 4. Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block |
| rtl/ | search logic, its d_cosim wrapper and build script |
| benches/ | ngspice decks, command benches and their scripts |
| model/ | measurement code, the filter model and the envelope model of the master's amplitude loop, in Python |
| layout/ | the core's klayout.db script and its picture script |
| flow/ | the OpenROAD flow script of the search logic |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest tests, with tests/cases/, tests/fixtures/ and tests/faults/ |
| doc/ | datasheet with its plots and their generators, design review, design notes |
