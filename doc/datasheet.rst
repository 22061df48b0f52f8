===============
FROST datasheet
===============

1. Design
=========

FROST is a self-calibrating third-order elliptic gm-C low-pass filter with a
200 MHz cutoff on IHP SG13G2, the anti-alias filter in front of the ADC of a
wireline receiver. Every integrator is an inverter-based class-AB
transconductor on sg13_hv devices with an inverter common-mode network. The
main inverters run from a frequency supply VF, and the cross-coupled
negative-resistance inverters run from a Q supply VQ.

A master two-integrator VCO built from the same unit cell takes its Q supply
VQM from a current generator. The generator's regulated replica, four copies
of the Q inverter, feeds VQM through a 1:1 mirror, which gives the four
times a replica inverter's current that the master's four Q inverters
draw. The regulator integrates on 5 pF through 2.5 kohm, so a proportional
path damps the master's amplitude loop. The VCO's poles so settle on the
imaginary axis, and a class-AB buffer copies VQM to the slave as VQ. At enable a 6-bit successive-approximation search, with one coarse
trial for the range bit, counts the master's edges over 8 clocks of the
25 MHz clock and moves an rppd string DAC whose class-AB buffer drives VF.
It then holds the code. The range bit takes switched segments (18.55% of
each capacitor) out of every ladder and master node for slow silicon.

The block diagram shows the signal path in the bottom row and the two
tuning loops above it.

::

   vb ───────┬──────────────────────────────────────────┐
             │                                          │
   clk rst_n enable ─► search logic ─ code[5:0] ─► string DAC + F buffer ─► VF ─┬────────┬──────┐
             │          ▲   │ done error kick coarse                            │        │      │
             │          │   └──────────────► kick ─┐                            │        │      │
             │          └ vco_clk ◄─ slicer ◄─ master VCO (2 x gm) ◄────────────┘        │      │
             │                                     ▲ VQM (current fed)                   │      │
             └──► current generator ───────────────┘──► Q buffer ──► VQ ──┐              │      │
                  (regulated replica)                                     ▼              ▼      │
   inp/inn ───────────────────────────────────────────────────► slave ladder (8 x gm) ──► outp/outn   vcm

1.1 Pins
--------

The table lists the pins of frost_top with the search logic beside it.
The sense pins close the three supply loops and are tied at the level
above (fsense to vf, qsense to vq, rsense to rsup).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range or function
   * - inp, inn
     - input
     - VDDA
     - differential signal on vcm, 200 mVpp nominal, from 50 ohm a side
   * - outp, outn
     - output
     - VDDA
     - differential output into the ADC, 250 fF a side
   * - vcm
     - output
     - VDDA
     - common-mode reference, about VF/2
   * - vb
     - input
     - VDDA
     - bias voltage, 1.2 V through 1 kohm. VF and the code range scale with
       vb, and the range is verified at 1.2 V only.
   * - clk
     - input
     - VDDL
     - 25 MHz search clock
   * - rst_n
     - input
     - VDDL
     - asynchronous reset, active low
   * - enable
     - input
     - VDDL
     - starts calibration on its rising edge
   * - done
     - output
     - VDDL
     - high when the code is held
   * - error
     - output
     - VDDL
     - high when the search railed or the master stopped in a window
   * - code[5:0], coarse
     - output
     - VDDL
     - code found and range bit (coarse high takes the segments out)
   * - vf, vq, rsup
     - output
     - VDDA
     - frequency supply, Q supply and replica supply, 1.8 to 2.7 V
   * - fsense, qsense, rsense
     - input
     - VDDA
     - loop sense pins, tied to vf, vq and rsup
   * - vdda
     - supply
     - 
     - 3.0 to 3.6 V
   * - vddl
     - supply
     - 
     - 1.08 to 1.32 V
   * - vss
     - ground
     - 
     - 

2. Results
==========

The table gives every row of the specification and the project's own rows,
with the least, typical and greatest figure over the corners (tt, slow,
fast, slow at 100 C and the four fixed-seed mismatch samples where the row
has them). Slow is ss at 0 C and 3.0 V with wcs passives, fast is ff at
100 C and 3.6 V with bcs passives, and tt is 27 C and 3.3 V. The margin is
that of the worst figure, negative where the row is missed. The source
column says what was simulated. Every whole-circuit bench runs the
extracted core (master VCO, current generator and one slave cell, with
their drawn capacitance) with the schematics of the other blocks, and
dac_transfer runs the DAC's schematic. The sign-off command labels every
figure of this configuration "schematic", although the core in it is
extracted. A row with no figure had no settled waveform to measure at some
corner. The table is generated from the sign-off run that it names.

.. include:: results.rst

THD and the master's spur are read from the same held output after
calibration, with the 200 mVpp 40 MHz tone and the 500 MHz tone applied.
THD is read in two successive 100 ns windows that must agree within 1 dB,
the first opening 200 ns after done: -54.6 dBc at tt, -57.6 dBc at slow and -53.8 dBc at fast (sign-off run of 7e2542f, extracted core), the two windows agreeing within 0.003 to 0.25 dB at every corner and sample. The master runs on at
its calibrated frequency after done, and its spur at the slave's output,
read at the master's measured frequency over whole periods of it, is
-84.3 dBc at tt, -75.5 dBc at slow, -74.1 dBc at fast, -79.6 dBc at slow and 100 C and -75.5 to -81.0 dBc in the four samples (same run), against -60 dBc. At 200 MHz the spur falls on the tone's
fifth-harmonic bin, so it enters THD as well.

Rows not met stand in signoff/pending with their best figures and the
attempts made. The figures of the sign-off run of 7e2542f (extracted core)
and the best so far are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Sign-off run of 7e2542f
     - Best so far
   * - qbuf_phase_margin, igen_phase_margin
     - no figure at any corner on the running master; at code 63 -119.2
       deg (Q buffer, tt) and 41.4 to 78.4 deg before the residual check
       (regulator)
     - 17.3 and 1.1 deg with the 1 mH stand-in (sign-off run of 79850f5)
   * - vco_starts, vco_start_time, q_supply_settles
     - 594.9 to 787.5 mVpp at tt and fast, starting in 292 to 424 ns, VQM
       settled in 307 to 407 ns; no settled amplitude at slow, where code 63
       is growing again at 257.5 mVpp when the record ends
     - 509 to 719 mVpp, start 243 to 582 ns, Q supply settled 209 to 499 ns,
       every case settled (schematic core, design notes 1.16)
   * - vco_starts_mismatch
     - code 0 settled in every sample (545.4 to 662.4 mVpp); code 63:
       samples 1 to 3 unsettled at 759.9, 182.0 and 627.5 mVpp at the end
       of the record, sample 4 settled at 957.3 mVpp
     - the first circuit, 1 of 4 samples unsettled
   * - slave_q_supply_low, slave_q_supply_high
     - 1.653 to 1.770 V least and 2.732 to 2.744 V greatest over the corners
     - 1.8 V least not yet met; 2.698 V greatest at fast (extracted core,
       doubled tail)
   * - q_supply_follows_step, vco_follows_step
     - 94 to 203 ns; frequency 18.5 to 121.5 ns in steps 1 to 5, and no
       figure after the step that takes the segments out, where the
       master drifts
     - 94 to 203 ns (this run) and 20.2 to 151.2 ns over the 16- and 8-code
       steps (sign-off run of 0a3c598)

The cause common to these rows is the master's amplitude loop. After the
start kick the master stops for 300 to 400 ns, after each upward code step
at slow its swing falls under the slicer's threshold for a clock, which the
bit windows now open after on the nominal die but not on every mismatch
draw, and the loops through VQM give no margin at code 0 (design notes,
notes 1.40, 1.43, 1.47 and 1.49). At code 63 the replica's offset spreads
the master's amplitude over the row's window and past it (design notes
4.2).

3. Curves
=========

The response at the held code is shown below at the three corners with the
design response.

.. image:: plots/response.png

The calibration trace at tt shows the code and the master's edges counted
in each clock period. The search sums 8 clocks against a target of 128.

.. image:: plots/calibration.png

The master's start from 0 V is shown below, with its amplitude and VQM at
codes 0 and 63 at the three corners. The shaded band is the amplitude row.

.. image:: plots/vco_start.png

The output noise density at the held code is shown below. It is a .noise
estimate with VQM held, so the master's Q-loop noise and every clocked
source are left out.

.. image:: plots/noise.png

The model (model/ladder.py) maps the unit cell's DC gain, excess phase,
capacitances, cubic terms and noise, taken from block runs at each corner,
through the non-ideal integrator equations (On the influence of non-ideal
integrators on filter transfer functions, Appendix A) onto the ladder. Its
response at tt is shown below against the transistor ladder at the same
supplies (VF 2.2 V, VQ at the cell's lossless point, segments in).

.. image:: plots/model_response.png

The model's two-tone products at 40 and 50 MHz and its dynamic range are
shown below (``make model-sweeps``).

.. image:: plots/model_im3.png

.. image:: plots/model_dynamic_range.png

The drawn core holds the master VCO, the current generator and one slave
cell. Its layout is shown below.

.. image:: frost_core_layout.png

The curves are drawn by doc/plot_datasheet.py and the table by
doc/results_table.py from a sign-off run's folders (``make datasheet``).

4. Operating notes
==================

4.1 Enable and reset
--------------------

VDDA and VDDL are brought up with rst_n low and enable low. After rst_n is
released, a rising edge of enable starts the search. The search first kicks
the master, which returns VQM to VF, then makes the coarse trial for the
range bit and six bit trials, each with one kick cycle, a wait and a count
over 8 clocks. done rises 3.87 us after enable at every corner, within the
4 us row, and the code stays held until rst_n falls. The held code does
not follow temperature, so the cutoff row holds at the die temperature at
which the search ran. The search must be run again (rst_n low, then a
rising edge of enable) after the die temperature changes.

4.2 Error
---------

error rises when a count window finds the master stopped or under a
quarter of the target count, or its first and last two cycles more than 2
edges apart (a stop or dip at the window's edge), and at done when the
search ends on the rail
that no code can mend (code 63 with the segments out, or code 0 with them
in). With error high the code is not valid, and every row that the held
code feeds fails.

4.3 Noise figure
----------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is a .noise run at the held code with VQM
held at its transient average. It is an estimate. It leaves out the noise
of the master's Q loop and of the clocked logic, and it is judged on the
extracted core.
