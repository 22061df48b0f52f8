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

1.15 VCO node wiring in the first core floorplan
------------------------------------------------

The first floorplan of the drawn core put the capacitor row at the top and
joined every net in several channels by a spine at the right edge. Its
extraction (signoff extract, frost_core) gave 140 to 179 fF of wiring on
each VCO node, about a fifth of the node's capacitance. The integrating
capacitors now sit directly above the unit cells and drop into the channel
of the cells' outputs, a net in two neighbouring channels crosses the row
between them in a gap, and the tracks are 1.0 um apart instead of 0.8 um.
The VCO nodes now carry 47 to 54 fF (section 4.3).

1.16 Operating point lost at the start of core_start
----------------------------------------------------

The first core_start runs started with the supplies up and forced vqm and vq
to 0 V with .ic. At slow with VF = 2.70 V (extracted core) the operating
point failed, ngspice fell back to a transient operating point that ignored
the .ic, and the run started with vqm at 2.745 V. With only vqm forced the
same happened at slow with VF = 1.86 V (vqm at 2.713 V). The supplies and VF
now rise from 0 V in 20 ns, so the start is solved with nothing powered,
where it converges, and vqm starts at 0 V. The post script fails any run
whose vqm does not start at 0 V. Note that the mirror then lifts vqm to
about 1.6 V during the supply ramp (slow, VF = 1.86 V, standalone run of
the same deck), so this bench does not reach the state with no current in
the replica and the mirror.

1.17 Late first start at the top of the VF range
------------------------------------------------

With the supplies up and vqm and vq forced to 0 V (the deck of note 1.16
before its fix, extracted core, VF = 2.70 V), vqm rose only to 2.49 V by the
end of the kick at tt, because the kick switch XMKS carries the resting draw
of the master's four Q inverters. After the kick vqm sat below the lossless
point, and the master started about 320 ns after the kick at tt and about
520 ns after it at slow. At slow that is later than the start of the
search's first window, 400 ns after the kick. At VF = 1.86 V the master
started within 100 ns of the kick. This is not yet mended. A wider kick
switch or a kick that holds until vqm reaches VF would mend it.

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

The search takes 97 clock cycles, not 85. Each trial needs one cycle after
its window closes to read the count before the next code is set, and each
trial settles for three cycles instead of two (design note 1.9).

The kick, beyond the two cycles after enable, is also asserted for the first
two settle cycles of each later trial (design notes 1.7 and 1.9).

Inv3 and Inv6 are 12% wider than Inv4 and Inv5, so the lossless point lies
36 to 57 mV below VF rather than at VF (design note 1.11). The slave's Q
supply is a copy of the master's, so the slave follows it.

The slicer has three inverters ahead of its output buffer instead of two
(design note 1.10).

4. Core layout
==============

frost_core is drawn by layout/frost_core.py, a klayout.db script that places
the PDK's PCells (nmosHV, pmosHV, nmos, pmos, rppd, cmim, ntap1, ptap1) and
draws every strap and wire itself. Device sizes, nets and the row order are
held in tables at the top of the script, so new sizes for the current
generator or new capacitor segments in the VCO are entered there. The script
writes build/gds/frost_core.gds and, from the same tables, the unit cell
alone as build/gds/frost_gm.gds (``make layout``). The GDS files are built,
not committed. doc/frost_core_layout.png is drawn from the GDS by
layout/plot_layout.py (``make layout-png``).

.. image:: frost_core_layout.png
   :width: 60%

4.1 Floorplan
-------------

Every gate runs vertically. A row whose sources face up is mirrored about
the horizontal axis, which keeps the gate direction and the current
direction of every device. The rows are listed below from the bottom.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1
     - NMOS of master cell A, the slave cell and master cell B, in that order,
       then the replica NMOS; a dummy at each end of the unit cells; kick
       device XMK beyond the left dummy
   * - 2
     - PMOS of the same cells, the replica PMOS beside master B's Q
       inverters, a dummy at each end
   * - 3
     - master integrating capacitors XCXP, XCYP, XCYN, XCXN in one array,
       slicer coupling capacitors XCS and XCD at its ends
   * - 4
     - current generator NMOS: common-mode reference, replica load,
       regulator pair and tail, bias, kick level shifter
   * - 5
     - current generator PMOS, with the 1:4 mirror ordered XMP1 XMP2 XMP0
       XMP3 XMP4
   * - 6, 7
     - slicer NMOS and PMOS (thin oxide)
   * - 8
     - rppd resistors, Q decoupling capacitor XCQ and compensation XCR

Each group of PMOS devices on one well net shares one NWell with its own
tie, and every device lies within 18 um of a tie. A thick-oxide row is
covered by one ThickGateOx shape.

Every pin is strapped on Metal1. A pin on the drain side of its row rises on
Metal2 into the channel above and one on the source side drops on Metal4
into the channel below, where each net has one horizontal Metal3 track. A
net that uses two neighbouring channels crosses the row between them on
Metal4 in the nearest gap between devices. Other nets in several channels
are joined by Metal4 spines to the right of the rows. Each port is labelled
on its Metal3 track. vb and seg drive no device in the core yet, so each has
a labelled Metal3 stub only.

4.2 Matching
------------

The slave cell sits between the two master cells, so a linear gradient along
the row moves the masters' mean and the slave alike. The mirror's output
devices lie symmetrically about its reference device XMP0, with a common
centroid along the row. The integrators' capacitors are mirrored so that
their top plates drop straight into the channel that carries the cells'
outputs, and no VCO node needs a spine. The slave's unit capacitors belong
to frost_ladder, which stays schematic, so the array holds the master's
capacitors only. The master's range-bit segments go into row 3 when frost_vco
has them.

The drawn cells carry no estimated wire loads. frost_gm lost XCWP and XCWN
(8 fF a side), which the ladder has to carry for its own seven cells.

4.3 Extraction
--------------

Magic's extraction (``signoff extract signoff/frost_core.toml frost_core``,
capacitance only) gives 1470 fF of wiring capacitance over the whole core.
The table gives what it adds to each VCO node, summed over every capacitor
that touches the node.

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - To vss
     - To the other VCO nodes
     - Other nets
   * - xp
     - 53.5 fF
     - 22.2 fF
     - 9.0 fF
     - 22.3 fF (kick 9.9 fF, vf 5.4 fF)
   * - xn
     - 47.0 fF
     - 17.0 fF
     - 14.9 fF
     - 15.1 fF (vf 5.3 fF, soutn 4.5 fF)
   * - yp
     - 50.2 fF
     - 15.1 fF
     - 25.2 fF
     - 9.9 fF
   * - yn
     - 48.0 fF
     - 20.0 fF
     - 16.9 fF
     - 11.1 fF

The integrating capacitors in frost_vco were sized for 0.80 pF a node with
about 0.10 pF of cell parasitics and no wiring. In core_start at tt the
extracted master ran at 129.6 MHz (VF = 1.86 V) and 262.9 MHz (VF = 2.70 V),
against 134.6 MHz and 272.4 MHz for the schematic core in the same deck, so
it is 3.5 to 3.7% slower. The slave's nodes carry only the ladder's
estimates, so this difference enters master-slave tracking unless the
integrating capacitors shrink by about the wiring they gained. Note that yp
and yn couple by 12.0 fF along their parallel tracks, which counts twice
for the differential mode.

4.4 Checks
----------

The table gives the results of ``signoff run signoff/frost_core.toml``,
which ended in a pass. Mismatch was not simulated.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK
     - no violation in frost_core or frost_gm
   * - LVS
     - frost_core: 94 devices and 16 ports match; frost_gm: 12 devices and
       7 ports match
   * - planted fault layout_mirror_drain
     - caught by LVS
   * - pex
     - 1470 fF of wiring in frost_core, 38.3 fF in frost_gm

The core_start bench holds the extracted core with the Q buffer on vqm, a
kit buffer on vco_clk and a ladder output node on the slave cell, raises
the supplies from 0 V and kicks once for two 40 ns clock cycles. The table
gives the settled differential amplitude of the master in that run
(extracted core), against
150 to 800 mVpp (row core_vco_starts). The settling time is counted from the
end of the kick to the point where the amplitude stays within 10% of its
final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - VF = 1.86 V
     - VF = 2.70 V
   * - tt
     - 393.0 mVpp, settled in 321 ns
     - 533.7 mVpp, settled in 241 ns
   * - slow
     - 359.9 mVpp, settled in 379 ns
     - 470.2 mVpp, settled in 395 ns
   * - fast
     - 503.6 mVpp, settled in 186 ns
     - 794.7 mVpp, settled in 202 ns

At the fast corner with VF = 2.70 V the amplitude lies within 1% of the
800 mVpp limit, which is the code-63 margin of note 1.13 seen on the
extracted core.

