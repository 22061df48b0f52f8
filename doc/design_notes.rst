=====================
FROST design notes
=====================

1. Design failures
==================

Each failure met while building the blocks is listed with its cause and its
fix. Runs named "standalone" are plain ngspice decks of the block with ideal
bench supplies at the typical models, made while designing and not kept.

1.1 Master Q supply resting at 1.1 V
------------------------------------

The first current generator found an operating point with vqm at 1.1 V, the
replica off and no current into the VCO. Any state with no current is
self-consistent, because the replica is held at a copy of vqm. A 0.8 Mohm
rppd from VDDA to vqm now lifts the node out of that state.

1.2 Replica out of step with the VCO's common mode
--------------------------------------------------

With the replica input taken from the trip point of one main inverter, the
VCO at VF = 2.7 V never started (vqm settled at 1.76 V, standalone run). The
VCO nodes rest where two main inverters and one Q inverter balance, 80 mV
below a main inverter's trip point, so the replica saw less drive than the Q
inverters did. The replica's input and output are now referred to a node
built from the same mix of inverters.

1.3 Regulator offset equal to Vd
--------------------------------

With 24 um pass devices the regulator's five-transistor amplifier carried a
systematic offset of 17 mV, which cancelled the replica's input offset. The
pass and mirror devices are now 80 um at 1 um, so the amplifier's output
sits near its diode node, and the amplifier devices are 2 um long.

1.4 VCO locked in a large-amplitude state
-----------------------------------------

A replica biased only below the trip point adds a current that is first order
in Vd, while the VCO's extra draw is second order in the amplitude. Where the
transfer of the kit's devices is nearly straight (fast, 100 C) the amplitude
grew past 2.5 Vpp differential and vqm stayed near the rail. The replica is
now two halves at +Vd and -Vd, so its extra current is the curvature term
alone, as in the VCO, and the amplitude is about sqrt(2) Vd whatever the
curvature.

1.5 Resting VCO leaves vqm at the rail
--------------------------------------

With no oscillation the supply into vqm always exceeds the resting draw, so
vqm climbs until the mirror runs out of headroom, and the VCO then starts
into the large-amplitude state and recovers in 300 to 600 ns. The kick now
closes a PMOS switch from vqm to vf for its two clocks, so the VCO starts
from the lossless point. This replaces the lift of vqm that the plan gave
the kick.

1.6 Code-63 amplitude over the row
----------------------------------

The first vco_start run at tt (schematic) gave 530 mVpp at code 0 and 876 mVpp
at code 63, against at most 800 mVpp. Vd was cut from 100 mV to 85 mV.

1.7 VCO dead after an upward step of VF
---------------------------------------

The first calibrate run at tt (schematic) ended at code 31 with error set.
After an upward step of VF the lossless point rises at once, while vqm only
follows through the amplitude loop, so the VCO is damped and its amplitude
falls to microvolts. A standalone run showed the VCO dead for 400 ns after a
step of 16 LSB, and a window that sees no edges reads as too slow. The search
now kicks for one cycle at the start of every later trial, which returns vqm
to vf, and the VQM capacitor's damping resistor returns to vf instead of
ground.

1.8 Counts low after each kick
------------------------------

With the per-trial kick the second calibrate run at tt ended at code 31
again, with no error but a cutoff of 206 MHz. The saved vco_clk showed a gap
of 83 ns after each kick, so each window lost about 20 of its 160 edges. The
2 um device that pulls xp off balance stopped the running VCO. It is now
0.5 um by 2 um, a few microamps, which still starts a VCO at rest and leaves
a gap of 29 ns that ends before the window opens.

1.9 Late-start flag after each kick
-----------------------------------

With the weaker unbalance the third calibrate run at tt ended at code 29 and
a cutoff of 201.6 MHz, but with error set. The VF step that comes with each
trial settles for 30 to 60 ns, longer than the one-cycle kick, so vqm lagged
the lossless point again after the kick and the VCO paused for 29 to 67 ns.
That pause fell between the count's clear and the window, where the search
looks for edges to rule out a late start. The kick now lasts two cycles,
which covers the DAC's settling, and a third settle cycle follows it before
the window opens.

1.10 Slicer silent at the slow corner
-------------------------------------

The first whole sign-off run (schematic) ended the slow calibrate at code 63
with error set, and no window saw an edge. A standalone run of the whole
circuit at slow, code 32, showed the VCO at 0.56 Vpp and vco_clk still. At
vddl = 1.08 V, slow and cold, one self-biased inverter did not swing its
output past the skewed trip point of the next. The slicer now has a second,
equal inverter before the skewed one, and vco_clk toggles at 0.4 Vpp there.

1.11 VCO slow to restart after a kick at the fast corner
--------------------------------------------------------

In the same run the fast calibrate ended at code 24 (205.7 MHz) with error
set, after pauses of 87 to 106 ns that followed each kick. At fast and
100 C the lossless point sat 26 to 49 mV above vf, so each kick, which
holds vqm at vf, damped the VCO for two cycles. Inv3 and Inv6 are now 12%
wider than Inv4 and Inv5 (6% before), which puts the lossless point 36 to
57 mV below vf at all three corners (standalone runs of the whole circuit),
so the VCO grows during a kick instead of decaying.

1.12 Start time at code 0 just over the row
-------------------------------------------

The vco_start bench starts from an operating point in which the VCO already
runs at its rail amplitude, and at code 0 the amplitude loop rings for
about 300 ns after the kick. The row allows 300 ns. The records so far are
310 ns (damping resistor 2 kohm, tt), 302 ns (4 kohm, tt) and 401 ns (4 kohm,
slow, first whole sign-off run).

1.13 Code-63 amplitude over the row at the fast corner
-----------------------------------------------------

After the changes above, vco_start gave 990 mVpp at code 63 at the fast corner
and 773 mVpp at tt (schematic), against at most 800 mVpp, because the
regulator's offset adds to the replica's term. Vd was cut from 85 mV to
65 mV. The amplitude at code 0 falls with it, to an estimated 320 to
360 mVpp.

1.14 A mismatch sample rails at code 63
---------------------------------------

In the whole sign-off runs one of the four fixed-seed samples at tt ended at
code 63 with no error set (253.1 MHz in the first run, 249.9 MHz after the
slicer and Inv3 changes), while the other three landed between 198.8 and
202.8 MHz. Its master read slow at every trial. The same sample family shows
a VCO amplitude that is still ringing at the end of the vco_start record. The
cause is taken to be the regulator and mirror offsets against the amplitude
term (review finding 11), which is not yet mended.

1.15 Search one edge off the nearest code
-----------------------------------------

The first logic_bench run of the search with the range bit failed one check
of 965. The nominal case ended at code 39 (198.2 MHz) where code 40
(200.8 MHz) lies nearer, because code 40's true count of 128.7 read as 129
and met the threshold. A count resolves one edge of 128 (0.78%), so the
bench now accepts a code that is at most one edge worse than the nearest.
The cutoff budget carries this as its count term.

1.16 Master railed in the segment bench
---------------------------------------

The first segments run (tt, schematic) held VQ at a fixed 2.25 V while the
master ran from its own current generator. The generator's common-mode
reference runs from VQ, so the master settled at 3.9 Vpp differential with
VQM at 2.99 V. The bench now places the Q buffer between VQM and VQ for the
transient, and holds VQ at the transient's VQM average only for the .ac.

1.17 Segments short of 18% and the zero moved
---------------------------------------------

With segments of 16.5% of each nominal node capacitance, the second
segments run (tt, schematic, VF = 2.3 V) gave a master ratio of 1.157 and a
cutoff ratio of 1.165, against about 1.18. The switch's off capacitance and
the cell parasitics leave about a sixth of each segment in circuit. The
ladder's zero also moved from 2.404 to 2.481 times the cutoff, because the
bridging segment took a larger share of C2 than the node segments did of
theirs. The master segments were raised to 18.5%, the ladder's to 17.75% and
the bridging segment cut from 17.5 fF to 12 fF. The third run gave 1.183
and 1.173 with the zero at 2.402 and 2.407 times the cutoff, but the master
now moved 0.83% further than the ladder. The master segments were then set
to 18.15%, the ladder's to 18.55% and the bridging segment to 12.5 fF.

1.18 DAC step over 1.6% at the slow corner
------------------------------------------

The first graded string took gm as proportional to VF - 1.30 V. The first
dac_transfer runs (schematic) gave gm steps of 0.96 to 1.25% at tt, 0.90 to
0.96% at fast, and 1.07 to 1.66% at slow, the largest at code 0. The gm of
the unit cell is steepest against VF at the slow corner at every code, so
the string was graded again from the slow run's gm against code, for an
equal 1.39% a step there.

2. Calibrate run time
=====================

The calibrate transient runs to 4.2 us with ngspice options method=gear
reltol=1e-3 and a maximum step of 25 ps, and saves 20 nodes. Against
reltol=1e-4 it runs in half the time, and over a 300 ns comparison the output
moved by 4 mV of a 200 mVpp tone. In the first whole sign-off run, with
eight calibrate runs sharing eight cores, the transient took the CPU times
below. Each held-state deck took 5 to 8 s more.

.. list-table::
   :header-rows: 1

   * - Run
     - Transient CPU time
   * - tt
     - 1258 s
   * - slow
     - 1359 s
   * - fast
     - 1334 s
   * - slow at 100 C
     - 1152 s
   * - tt, mismatch samples 1 to 3
     - 1230 to 1243 s
   * - tt, later round with eight runs sharing the machine
     - 1627 s
   * - slow, later round
     - 1853 s
   * - fast, later round
     - 1679 s

This is over the 20 minutes aimed at. A 300 ns piece of the same deck took
73 s alone, which puts a lone run near 17 minutes, so most of the excess
comes from sharing the machine.

3. Departures from the plan
===========================

The replica offset Vd is taken from a string on VF, centred on the replica's
common-mode node, and not from vb. The string keeps the two halves
symmetric about a node that moves with VF, which a fraction of vb can't do
without an amplifier. The amplitude then grows with VF.

The search takes 90 clock cycles from a synchronous enable (section 4), not
the 85 of the first plan. Each trial needs one cycle after its window closes
to read the count before the next code is set, and each trial settles for
three cycles instead of two (design note 1.9).

The kick, beyond the two cycles after enable, is also asserted for the first
two settle cycles of each later trial (design notes 1.7 and 1.9).

Inv3 and Inv6 are 12% wider than Inv4 and Inv5, so the lossless point lies
36 to 57 mV below VF rather than at VF (design note 1.11). The slave's Q
supply is a copy of the master's, so the slave follows it.

The slicer has three inverters ahead of its output buffer instead of two
(design note 1.10).

Segments take 18.15% of each master node and 18.55% of each ladder node
capacitance, not the plan's 15%. The switch's off capacitance and the cell
parasitics keep part of each segment in circuit, and these shares give the
18% speed-up with master and ladder moving together (design note 1.17). The
bridging segment is 12.5 fF, 11.8% of C2, which keeps the zero at the same
multiple of the cutoff in both states.

The off plate of each segment is lifted to VF by a long PMOS whose gate is
seg, so the switch junction is reverse-biased by about VF while the
segments are out.

The string carries 14 uA instead of 19 uA, so that its shortest segment
stays above 0.5 um, and the F buffer's trim resistor is 420 ohm to match the
smaller drop across the 1 kohm source of vb.

4. Search with the range bit
============================

4.1 Sequence
------------

The search runs from the clock edge that first samples a rising enable. The
table gives the phases in 25 MHz clock cycles. The clear of the coarse
trial's count falls on the last three cycles of the start phase, which carry
no kick, so the start phase still takes 10 cycles.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Code, coarse
   * - enable synchroniser
     - 2 (3 when enable meets a clock edge)
     - 100000, 0
   * - start: kick 2, wait 5, settle 3
     - 10
     - 111111, 0
   * - coarse trial: window 4, read 1
     - 5
     - 111111, 0
   * - six bits: kick 2, settle 1, window 8, read 1
     - 6 x 12
     - trial code, coarse held
   * - load final code, assert done
     - 1
     - final
   * - total from enable
     - 90 (91), 3.60 us (3.64 us)
     -

The coarse bit is set at the read of the coarse trial and the first bit
trial starts in the same cycle, so the kick of that trial also covers the
change of the segments. After done the code and coarse are held, the gate
stays closed and the counters stop.

4.2 Counts and thresholds
-------------------------

The counts are the sum of the rising and falling edge counters, each with its
own gate synchroniser. The parameters of frost_search and the thresholds
that follow from them are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Meaning
   * - TARGET_COUNT
     - 128
     - 200 MHz, both edges, 8 cycles (320 ns)
   * - ROUND_OFFSET
     - 1
     - half of a 1.6% step (2.05 counts)
   * - AMPLITUDE_OFFSET
     - 0
     - master's mean shift at its nominal amplitude, not yet measured
   * - bit threshold
     - 129
     - a bit is kept (too slow) below it
   * - COARSE_MARGIN
     - 3
     - edges above the scaled threshold
   * - coarse threshold
     - 68
     - 129 x 4 / 8 + 3, rounded up; segments stay in at or above it
   * - DEAD_COUNT
     - 32 (16 in the coarse window)
     - below it the window sets error and reads as too slow
   * - counters
     - 8 bits each, saturating at 255
     - sum reads 510 at the top; 450 MHz reads 288

error is set by a dead or late window (no edges between the clear and the
gate), by a final code of 111111 with the segments out, and by a final code
of 000000 with the segments in.

4.3 Range segments
------------------

Each segment is a MIM capacitor whose bottom plate an hv NMOS (gate at seg)
ties to ground, in series with the switch for the bridging capacitor. The
fixed capacitors are the earlier ones less their segments, so the nodes are
unchanged with the segments in. The sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Node
     - Fixed
     - Segment
     - Switch
   * - master x, y
     - 488 fF, 551 fF
     - 145 fF
     - 24 um, about 80 ohm at ss and 100 C
   * - ladder V1, V3
     - 566 fF, 453 fF
     - 214 fF
     - 36 um
   * - ladder V2
     - 626 fF
     - 195 fF
     - 32 um
   * - bridging
     - 92 fF
     - 12.5 fF
     - 3 um, in series

The segments bench holds VF at 2.3 V, runs the master from its current
generator and the Q buffer, and takes the ladder's .ac with the core's load
cell and the ADC load, VQ held at the master's VQM average in each state.
The figures below are from schematic runs at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, 100 C
   * - master, segments in / out (MHz)
     - 215.5 / 253.9
     - 178.6 / 211.8
     - 230.2 / 269.3
     - 145.2 / 172.2
   * - master ratio
     - 1.1785
     - 1.1860
     - 1.1700
     - 1.1858
   * - cutoff, segments in / out (MHz)
     - 213.8 / 252.9
     - 178.2 / 212.2
     - 228.1 / 267.7
     - 145.4 / 173.2
   * - cutoff ratio
     - 1.1828
     - 1.1907
     - 1.1736
     - 1.1912
   * - tracking change (%)
     - +0.36
     - +0.40
     - +0.31
     - +0.45
   * - zero over cutoff, in / out
     - 2.403 / 2.387
     - 2.399 / 2.367
     - 2.470 / 2.417
     - 2.389 / 2.357
   * - passband change, 0.25 to 0.9 fc (dB)
     - 0.003
     - 0.011
     - 0.005
     - 0.007
   * - off plate (V)
     - 2.298
     - 2.298
     - 2.296
     - 2.296

4.4 String DAC
--------------

The dac_transfer bench drives the code through kit buffers and loads VF with
ten unit cells, one of which has its outputs held at vcm so that its gm can
be read at each code. The figures below are from schematic runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow, 100 C
   * - VF at code 0 (V)
     - 1.858
     - 1.866
     - 1.851
     - 1.876
   * - VF at code 63 (V)
     - 2.699
     - 2.701
     - 2.692
     - 2.701
   * - smallest VF step (mV)
     - 6.85
     - 6.74
     - 6.87
     - 6.54
   * - gm step, code 0 to code 63 (%)
     - 1.04 to 1.28
     - 1.38 to 1.39
     - 0.76 to 1.20
     - 1.00 to 1.39
   * - gm, code 63 over code 0
     - 2.05
     - 2.38
     - 1.80
     - 2.09

4.5 Whole circuit
-----------------

The calibrate bench at the slow corner and 100 C (schematic, logic acting)
took the segments out at the coarse trial and ended at code 55 with error
clear, done 3.63 us after enable. The held cutoff was 201.5 MHz against the
row's 190 to 210 MHz, where the first circuit had railed at code 63 and
189.3 MHz. Rejection was 44.2 dB, passband error 0.057 dB, THD -57.3 dBc,
noise 284 uVrms and power 35.9 mW. The transient took 1675 s of CPU time
on the shared machine.

At tt the same bench kept the segments in and ended at code 37 with a held
cutoff of 198.5 MHz, done 3.63 us after enable (rejection 47.6 dB, passband
error 0.098 dB, THD -54.1 dBc, noise 237 uVrms, power 33.7 mW). At tt and
100 C it kept them in as well and ended at code 51 and 199.1 MHz. These
transients took 2062 s and 1872 s of CPU time.

At fast (ff, 100 C) the segments stayed in and the search ended at code 29
with a held cutoff of 198.3 MHz, done 3.63 us after enable (rejection
49.3 dB, passband error 0.197 dB, THD -54.0 dBc, noise 280 uVrms). The
transient took 2155 s of CPU time.
