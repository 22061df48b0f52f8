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

The table gives each figure with the run that made it. All come from the
schematic (no block is drawn yet), through `signoff sim` on one corner, as
listed. Open rows and parts are listed in signoff/pending.

RESULTS_TABLE

## 3. Getting started

FROST needs the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45, Verilator,
Icarus Verilog and the sign-off command `signoff`, which judges every figure
against the limits in signoff/frost.limits.toml. Only a run whose last line
reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures
that are all listed in signoff/pending.

On a fresh machine, the main job (the calibrate bench at the typical corner)
is run by

```
python3 -m pip install -r requirements.txt && make calibrate
```

and the tests by

```
make test
```

`bash .ci/run` installs what it uses, builds everything, runs the tests and
then `signoff run signoff/frost.toml`, and prints signoff/pending.

## 4. Contents

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block |
| rtl/ | search logic, its d_cosim wrapper and build script |
| benches/ | ngspice decks and command benches |
| model/ | measurement code in Python |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with tests/cases/ and tests/fixtures/ |
| doc/ | design review and design notes |
