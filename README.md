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
commit 7e2542f. Every whole-circuit bench in it runs the extracted core
(master VCO, current generator with its proportional path, and one slave
cell) with the schematics of the other blocks. Slow is ss at 0 C and 3.0 V,
fast is ff at 100 C and 3.6 V. Slow at 100 C is the cutoff_slow_hot row,
where the range bit takes the segments out.

| Figure | Unit | Limit | tt | slow | fast | slow at 100 C |
|---|---|---|---|---|---|---|
| Rejection, 40 MHz against 500 MHz | dB | >= 30 | 48.7 | 47.1 | 50.1 | 44.3 |
| Cutoff after calibration at that corner | MHz | 190 to 210 | 201.6 | 201.3 | 201.1 | 202.0 |
| Code found, segments out |  |  | 38, no | 52, no | 30, no | 56, yes |
| Calibration time | us | <= 4.0 | 3.87 | 3.87 | 3.87 | 3.87 |
| Passband error, 1 to 150 MHz | dB | <= 1.0 | 0.17 | 0.07 | 0.42 | 0.18 |
| THD, 200 mVpp at 40 MHz | dBc | <= -38 | -54.6 | -57.6 | -53.8 | -58.5 |
| Master's spur at the output | dBc | <= -60 | -84.3 | -75.5 | -74.1 | -79.6 |
| Output noise, 1 to 200 MHz | uVrms | <= 400 | 239.0 | 223.3 | 282.2 | 284.3 |
| Power, both supplies (row at tt) | mW | <= 50 | 44.8 | 45.6 | 53.1 | 47.7 |
| F buffer phase margin | deg | >= 50 | 65.0 | 63.3 | 66.2 | |
| Q buffer phase margin | deg | >= 50 | **none** | **none** | **none** | |
| Regulator phase margin | deg | >= 50 | **none** | **none** | **none** | |
| Master amplitude, codes 0 and 63 | mVpp | 150 to 800 | 594.9, 725.6 | **none** | 632.0, 787.5 | |
| Master start time, codes 0 and 63 | ns | <= 300 | **390, 424** | **none** | 292, **402** | |
| Q supply settling, codes 0 and 63 | ns | <= 400 | **407**, 382 | **none** | 307, 374 | |
| Slave Q supply, least and greatest | V | 1.8 to 2.7 | **1.702, 2.732** | **1.653, 2.736** | **1.770, 2.744** | |
| Q supply after a code step | ns | <= 120 | **94 to 168** | **96 to 203** | **114 to 129** | |
| Frequency after a code step | ns | <= 120 | **none** (74.8 to 85.8 in steps 1 to 5) | **none** (81.7 to 121.5) | **none** (18.5 to 76.2) | |
| Model cutoff against the transistor ladder | % | <= 3 | 0.12 | 0.10 | 0.11 | |
| Model dynamic range (stretch) | dB | >= 50 | 59.6 | 60.3 | 56.7 | |
| Segment speed-up, cutoff ratio |  | 1.15 to 1.21 | 1.171 | 1.178 | 1.163 | |
| VF at code 0 and 63 | V | 1.84 to 1.88, 2.68 to 2.72 | 1.860, 2.699 | 1.861, 2.701 | 1.855, 2.692 | |
| Largest gm step between codes | % | <= 1.6 | 1.27 | 1.41 | 1.20 | |

Figures in bold miss their rows, and "none" marks a run that gave no
figure. The four fixed-seed mismatch samples at tt end with error clear at
199.3, 201.1, 199.8 and 198.9 MHz, and the same search with 5.5 mV forced
between the replica's Vd string and cmr (row cutoff_forced_offset) ends at
code 37 and 199.0 MHz. That offset stands for a die on the side of the
offset window where the master stops at code 63. Vd is 105 mV, and the
nominal die now takes up to 6.0 mV there (design notes 4.2). At the slow
corner the master's swing falls under the slicer's threshold for a clock
80 to 160 ns after each upward code step (design notes 1.43), so each bit
window now opens 160 ns after its step and done rises after 96 cycles
(note 1.49). After the start kick the master stops for 300 to 400 ns
(design notes 1.40), which leaves the start rows unmet and takes VQ under
1.8 V at code 0. At slow the master at code 63 stops after the kick and is
growing again at 257.5 mVpp when the record ends. vco_step now also steps
from code 63 to 32 as the search's first bit trial does. With the segments
taken out at that step the master's frequency drifts from 300 ns on as the
segments' bottom plates charge to VF (1.0 to 1.8% in the sign-off run of
a88a2f3), so that step gives no settling figure (design notes 1.51). The Q
buffer and regulator loops, now measured by multi-tone injection on the
running master, give no figure at code 0 and none that passes the residual
check at code 63 (design notes section 7 and note 1.47). The logic bench
ran with no failure, including stops of the master at a window's edge,
which now set error (note 1.50), the Icarus reset test left no output
unknown, and the stock OpenROAD flow routed the search logic with no
violation. Every row not met stands in signoff/pending with its records.

The three planted faults of this configuration were each caught by the
same run: a ladder capacitor at the wrong size by the model's cutoff
agreement, an F buffer divider at six times its resistance by the F
buffer's margin, and an off-by-one bit trial by the logic bench (design
notes, section 11). The drawn core (signoff/frost_core.toml) is DRC-clean
and LVS-matched, its extracted netlist meets core_vco_starts at every
corner, and its planted layout fault, a mirror drain on the wrong net, is
caught by LVS. The kit's deck flags only an N+ active that lies wholly more
than 20 um from a substrate tie (rule LU.b), so tests/test_latchup.py
checks every part of it (design notes, section 6.1).

![frost_core layout](doc/frost_core_layout.png)

That `.ci/run` took 2,594 s of wall time on this machine's 8 cores
(signoff run 2,354 s on signoff/frost.toml and 208 s on
signoff/frost_core.toml), and the times that it prints give 14,891 s of
user and 80 s of system time for its children, 14,971 CPU seconds. Each
bench run prints its CPU seconds; the eight calibrate runs took 7,115 of
them (883 to 898 s each). `.ci/run` on a clean clone of commit 799a5c6,
the reference that the run time was to be cut against, ran next on the
same machine, alone, and passed in 1,791 s of wall time with 10,707 s of
user and 65 s of system time, 10,771 CPU seconds. The run of a88a2f3 thus
takes 39% more CPU time than the reference, not the third less that was
aimed at, and lies 36% over the 11,000 CPU seconds that fit 120 minutes on
2 cores (design notes, section 9). `.ci/run` on a clean clone of c8d9eac
(documents only after a88a2f3) passed in 3,134 s of wall time with 16,501
CPU seconds and every figure equal, 10% more CPU time for the same work.
`.ci/run` on a clean clone of 509da40 (documents only after c8d9eac)
passed on another machine of the same kind, with 8 cores, alone, in 3,252
s of wall time with 18,158 CPU seconds and the results table equal. The
reference was not run on that machine, so that figure has no side-by-side
comparison. On a third machine of the same kind, with 8 cores, `.ci/run`
on a clean clone of 3a2656b (the core's layout with a tie inside the
regulator pair) failed in 3,160 s of wall time with 18,986 CPU seconds, as
cutoff_mismatch failed at tt sample 3, and on a clean clone of 0de71c0
(its figures in the documents and that row in signoff/pending) passed in
2,964 s with 16,266 CPU seconds and the results table equal. On a fourth
machine of the same kind, with 8 cores, alone, `.ci/run` on a clean clone
of 7e2542f (Vd of 105 mV, the matched Q buffer and the forced-offset
calibrate) passed in 3,211 s of wall time with 18,977 s of user and 97 s
of system time for its children, 19,075 CPU seconds; the nine calibrate
runs took 9,378 of them (914 to 1,085 s each). On the same machine, alone,
`.ci/run` on a clean clone of a9f664e (the documents with those figures)
passed in 2,760 s of wall time with 16,131 CPU seconds and the results
table equal; its nine calibrate runs took 7,784 of them (843 to 887 s
each). The reference was not run on that machine. Calibrate steps
trapezoidally at most 100 ps at reltol 3e-3 with KLU, segments likewise,
and the running-master loop benches at most 150 ps (design notes, section
2.3). The core's netlist with its parallel fingers merged takes about 40%
less CPU time in calibrate with the master's frequency within 0.1% at
equal codes, but it draws other mismatch samples, one of which failed
calibration with Vd at 96 mV, so the sign-off stays on Magic's netlist
(design notes 9.1, `make merged-calibrate`).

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
`make merged-calibrate` (calibrate at tt and its samples on the core's
netlist with parallel fingers merged),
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
