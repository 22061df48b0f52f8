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
------------------------------------------------------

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

1.15 Kick short of VF after power-up
------------------------------------

In the first vco_start runs from 0 V (tt, slow and fast, schematic) VQM
ended the kick 143 to 152 mV above VF at slow code 0 and 161 to 165 mV
below it at slow code 63. During the kick the regulator is still slewing
from power-up, so the mirror and the Q inverters' draw differ by some
hundred microamps, more than the 10 um switch carries. A 40 um switch
(standalone runs of frost_core with frost_qbuf) held VQM within 25 mV of VF,
but the VCO then left every kick at its rail amplitude (section 4.3), so it
was not kept.

1.16 Start time and Q settling over the rows
--------------------------------------------

The rebuilt current generator misses vco_start_time and q_supply_settles.
The three records, all vco_start from 0 V at tt, slow and fast (schematic):

1. Vd of 96 mV, first run: start 243 to 582 ns, Q settling 209 to 499 ns,
   amplitude 509 to 719 mVpp. Every case converged.
2. Vd cut to 77 mV to centre code 63 in the window: at tt and slow code 0
   and at fast code 63 the VCO died after its first overshoot and restarted
   200 to 300 ns later, so no start time could be taken.
3. Vd of 96 mV with the longer Vd mirrors and the trickle returned (the
   circuit as committed): start 355 ns at tt code 63 and 592 ns at fast
   code 0. At tt, slow and fast code 0 the VCO nearly stopped after the
   first overshoot (below 10 mVpp for 40 to 200 ns). At tt code 0 and at
   slow the record ended still ringing, and at fast code 63 the VCO started
   only about 480 ns after the kick and was still at 931 mVpp at the end.

Standalone runs varied the damping resistor (3.6 to 30 kohm), the VQM
capacitor (0.6 to 2.4 pF), the regulator's tail (7 to 84 uA), its
compensation capacitor (0.23 to 3.8 pF) and the kick switch (10 or 40 um).
The damping resistor and the capacitor changed nothing visible. A faster
regulator made the VCO die after the overshoot, and at 84 uA the VCO locked
at 3.15 Vpp behind a 17 mV regulator offset. A slower one damped the decay
but started later. Section 4.3 gives the cause. It is not mended.

1.17 VQM below the Q buffer's range at code 0
---------------------------------------------

VF is 1.80 V at code 0 and the lossless point lies 35 to 40 mV below it, so
VQM and VQ settle at 1.75 to 1.78 V in every vco_start run, under the Q
buffer's 1.8 V floor. The row slave_q_supply_low is a stretch row until VF's
bottom or the lossless point moves. The Q buffer still follows there.
The graded string now starts at 1.86 V (section 5.4), which lifts VQM and VQ
at code 0 to 1.816 V (fbuf_loop at tt, schematic).

1.18 Mismatch sample 2 railing at code 63
-----------------------------------------

The calibrate run of that sample was not repeated. The mechanism seen in
the standalone runs and in record 3 of note 1.16 fits its symptom: each
kick holds VQM at VF, 34 to 76 mV above the lossless point, for 80 ns, so
the VCO leaves the kick near its rail. The regulator then cuts the supply
below the lossless point, the VCO can stop, and VQM climbs back at about
1 mV/ns, which takes longer than the window. A draw whose delta is
positive has less amplitude to lose and stops after every kick, so every
window reads slow and the search rails. The larger replica, regulator
pair and Vd shrink delta (section 4.2), but the mechanism stays until the
loop of section 4.3 is mended.

1.19 Q supply and frequency still moving when the window opens
--------------------------------------------------------------

The first vco_step run (tt, slow and fast, schematic, the circuit as
committed) took VQM 119 to 346 ns and the frequency 114 to 158 ns to settle
after steps of 16 and 8 codes, against 120 ns for both. Every kick left the
VCO at 1.1 to 1.9 Vpp, and the amplitude loop then rang for the rest of the
trial (at slow, code 47 to 63, the amplitude swung from 1409 to 429 mVpp
and back to 667 mVpp, and VQM by 16 mV). The counts in the window are
therefore taken while VQM still moves by up to 10 mV. The cause is that
of note 1.16. It is not mended.

1.20 Code-63 amplitude over the row in two mismatch samples
-----------------------------------------------------------

vco_start with four fixed-seed samples at tt (schematic, the circuit as
committed) gave 478 to 995 mVpp at code 63, and samples 3 and 4 exceed
800 mVpp. Forcing the offset on the replica (section 4.6) showed that the
amplitude is about twice as sensitive to delta as the square law of the
plan gives, so the offset budget of section 4.2, which fits +/-7.5 mV, fits
only half of the real window. It is not mended. Doubling the common-mode
reference and the replica again would take three sigma to 6.0 mV, still
wider than that window.

1.21 Search one edge off the nearest code
-----------------------------------------

The first logic_bench run of the search with the range bit failed one check
of 965. The nominal case ended at code 39 (198.2 MHz) where code 40
(200.8 MHz) lies nearer, because code 40's true count of 128.7 read as 129
and met the threshold. A count resolves one edge of 128 (0.78%), so the
bench now accepts a code that is at most one edge worse than the nearest.
The cutoff budget carries this as its count term.

1.22 Master railed in the segment bench
---------------------------------------

The first segments run (tt, schematic) held VQ at a fixed 2.25 V while the
master ran from its own current generator. The generator's common-mode
reference runs from VQ, so the master settled at 3.9 Vpp differential with
VQM at 2.99 V. The bench now places the Q buffer between VQM and VQ for the
transient, and holds VQ at the transient's VQM average only for the .ac.

1.23 Segments short of 18% and the zero moved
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

1.24 DAC step over 1.6% at the slow corner
------------------------------------------

The first graded string took gm as proportional to VF - 1.30 V. The first
dac_transfer runs (schematic) gave gm steps of 0.96 to 1.25% at tt, 0.90 to
0.96% at fast, and 1.07 to 1.66% at slow, the largest at code 0. The gm of
the unit cell is steepest against VF at the slow corner at every code, so
the string was graded again from the slow run's gm against code, for an
equal 1.39% a step there.

1.25 VCO node wiring in the first core floorplan
------------------------------------------------

The first floorplan of the drawn core put the capacitor row at the top and
joined every net in several channels by a spine at the right edge. Its
extraction (signoff extract, frost_core) gave 140 to 179 fF of wiring on
each VCO node, about a fifth of the node's capacitance. The integrating
capacitors now sit directly above the unit cells and drop into the channel
of the cells' outputs, a net in two neighbouring channels crosses the row
between them in a gap, and the tracks are 1.0 um apart instead of 0.8 um.
The VCO nodes then carried 47 to 54 fF.

1.26 Operating point lost at the start of core_start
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

1.27 Late first start at the top of the VF range
------------------------------------------------

With the supplies up and vqm and vq forced to 0 V (the deck of note 1.26
before its fix, extracted core, VF = 2.70 V), vqm rose only to 2.49 V by the
end of the kick at tt, because the kick switch XMKS carries the resting draw
of the master's four Q inverters. After the kick vqm sat below the lossless
point, and the master started about 320 ns after the kick at tt and about
520 ns after it at slow. At slow that is later than the start of the
search's first window, 400 ns after the kick. At VF = 1.86 V the master
started within 100 ns of the kick. This is not yet mended. A wider kick
switch or a kick that holds until vqm reaches VF would mend it.

1.28 Segment plates loaded by the first placement of the range switches
-----------------------------------------------------------------------

The first placement of the range segments put the four switches together at
the left of row 4 and the four plate biases (each 22 um long) together at the
left of row 5. Its extraction gave 13 to 28 fF of wiring on the segments'
bottom plates, with 24 fF on bxn from a 78 um track to its plate bias. The
extracted master (tt, VF = 2.30 V, before the trim, a 900 ns record that
was still settling) was then about 5% slow with the segments out and 3% slow
with them in, so the segment range shrank.
Each segment now sits beside its node's fixed capacitor, with its switch
under it and its plate bias above, and the plates carry 13 to 16 fF. The
remaining plate parasitics still leave the extracted master 0.83% slow with
the segments out once the segments-in state is trimmed (section 6.3). They
belong to every segment and its switch, so the ladder's segments would need
an estimate of their own for the two to track in both states.

1.29 Slicer input loaded by a spine
-----------------------------------

The slicer's input sin joins XCS in the capacitor row, XRS in the resistor
row and the first slicer inverter, so it had a Metal4 spine at the right
edge of the core. Extraction gave 74 fF on sin against the 54 fF of XCS,
which would cut the slicer's input to about 40% of the swing on xp (the
schematic gives about 90%). Spines of nets whose pins lie in the left third
of the core now run at the left edge, and sin carries 26 fF. The slicer was
not simulated on the extracted core, because core_start does not check
vco_clk.

1.30 Master stops after the kick
--------------------------------

In every core_start run (extracted core, tt, slow and fast, VF = 1.86 and
2.70 V) the master starts during the kick, at 1 to 2 Vpp with VF = 1.86 V,
and the amplitude loop cuts the Q supply. After the kick vqm falls 30 to 190
mV below its end-of-kick value (to 2.51 V at slow with VF = 2.70 V), the
master stops within 110 ns and starts again 270 to 530 ns after the kick,
latest at slow with VF = 2.70 V, which is later than the start of the
search's first window. The schematic core does the same (tt, VF = 2.30 V).
At the end of the kick vqm is now 1.77 to 1.79 V at VF = 1.86 V and 2.60 to
2.70 V at VF = 2.70 V, so the short kick of note 1.27 is not seen in this
bench. This is not mended in the layout. A kick that leaves vqm near the
lossless point, as proposed for the Q loop, would mend it.

1.31 Whole-circuit benches lost their probes on the extracted core
------------------------------------------------------------------

With frost_core's layout key in frost.toml, the first sign-off run on a clean
clone ran the whole circuit with the extracted core. Its calibrate runs
stopped at the end of the transient with "no such vector
xtop.xcore.xgen.bias", because the extracted core is flat and the net is
xtop.xcore.xgen_bias there, and vco_start and vco_step probe
xtop.xcore.xvco.xp, which becomes xtop.xcore.xvco_xp. The sign-off command
renames probes into a listed cell placed in the deck itself (segments), but
not into one placed inside frost_top. calibrate now prints its
draw-sensitive DC figure from vcm, a net of frost_top. The key, the master's
trim of section 6.3 and an estimate of the ladder's segment plates were
taken out again for that landing.

They are back now. vco_start and vco_step save the master's nodes by their
flat names (xtop.xcore.xvco_xp), so these two benches run on the
extracted core only, and a ``--schematic`` run of them stops at the save.
Their scripts read whichever of the two names the record holds
(measure.one_of), as core_start's does. core_start, whose core sits in the deck itself,
keeps the schematic names, which the sign-off command renames. With the
extracted core, calibrate at tt (gear, reltol 1e-3, 50 ps) found code 37
and a cutoff of 198.75 MHz, against code 36 and 195.76 MHz on the schematic
core, and vco_start at tt gave 588.5 and 562.9 mVpp at codes 0 and 63.

1.32 VF at code 0 follows the resistor corner
---------------------------------------------

The crossing runs of fbuf_loop, qbuf_loop and igen_loop at ff_cold (ff, 0 C,
3.6 V, bcs) and ss_bcs (ss, 0 C, 3.0 V, bcs), extracted core, stopped at
code 0 with VQM at 1.791 and 1.789 V, under the Q buffer's 1.8 V floor. VF
at code 0 was 1.842 V there, against 1.866 to 1.876 V with wcs passives
(dac_transfer, schematic). The kit's rppd carries a contact head of 35 ohm
per end with a temperature coefficient of -950 ppm/K, which does not follow
the sheet resistance. Heads are 17% of the graded string but 0.1% of the
one-piece bottom leg, so the tap-0 ratio moves with the resistor corner and
with temperature. The bottom leg is now 70 equal straight pieces of 0.5 um
by 1.36 um, 58.2 kohm in all, whose heads are 16.9% of their resistance
against the string's 16.8%. In resistor-only decks (string and leg from an
ideal 1.2 V, bcs, typical and wcs at 0, 27 and 100 C) tap 0 now spans
0.03 mV, against 13.4 mV before. dac_transfer (schematic) gives VF at code
0 of 1.8545 to 1.8613 V over tt, slow, fast and the six crossings, with gm
steps of at most 1.459% and every VF step at least 6.65 mV. fbuf_loop,
qbuf_loop and igen_loop (extracted core) now give figures at ff_cold and
ss_bcs, with VQM at 1.806 and 1.804 V at code 0, only 4 to 6 mV above the
Q buffer's floor. Their margins there are 67.05 and 66.06 deg (F buffer),
16.4 and 27.95 deg (Q buffer) and 1.02 and -4.09 deg (regulator).

1.33 Drawn core unsettled at 100 C crossings
--------------------------------------------

core_start (extracted core) gave no figure at ss_hot (VF = 1.86 V) or at
ff_hot_low and ff_wcs (VF = 2.70 V). At ss_hot the master started between
600 and 900 ns and was still moving between 508 and
730 mVpp at the end of the 1200 ns record. At ff_hot_low and ff_wcs it
started only 1100 to 1190 ns in, with VQM 2.64 to 2.72 V. This is the
late restart after the kick of notes 1.27 and 1.30, which is worse at
100 C. The core is drawn and was not changed.

1.34 Drawn master stops inside the windows at the slow corner
-------------------------------------------------------------

The sign-off run of commit 1b6a101 on a clean clone (extracted core,
trapezoidal settings) failed the cutoff row at the slow corner (ss, 0 C,
3.0 V, wcs passives): calibrate kept the segments, ran every bit trial up
to code 63 and ended at 233.46 MHz with error clear. Its saved vco_clk
shows that the master ran at about 150 MHz at code 32, 190 MHz at code 48
and 210 MHz at code 56, but stopped about 70 ns after each two-cycle trial
kick and started again 100 ns later, so every window lost about a third of
its edges and read slow.

The runs that followed were made with the temperature set to 27 C by
mistake, so they show the slow models at 27 C and not the slow corner.
There, the same deck at gear, reltol 1e-4 and 50 ps ended at code 60 and
210.76 MHz, and the schematic core (trapezoidal) at code 53 and 192.03 MHz.
With no trial kick at all, an upward step of VF left the master dead for
200 to 250 ns, and calibrate ended with error set at tt (code 56) and at
slow and 27 C (code 60), as in note 1.7. With one kick cycle at the start
of each bit trial, the saved vco_clk shows shorter and fewer stops after
the kicks, and calibrate ended at code 37 and 198.81 MHz at tt, code 59
and 208.16 MHz at slow and 27 C (208.17 MHz at the reference settings),
code 12 and 198.22 MHz at fast and code 55 with the segments out and
199.29 MHz at slow and 100 C, each with error clear. The logic bench (965
checks) and the flow (0.326 ns setup and 0.112 ns hold slack, no route
violation) pass with the change, and the search now kicks for one cycle at
the start of each bit trial. vco_step does the same. It settles in
frequency 89.8 to 265.7 ns after the step at tt, 155.9 to 370.5 ns at slow
and 46.4 to 161.8 ns at fast, slowest after the steps down, against 119.7
to 205.3 ns at tt with two cycles. Its two rows were unmet before and stay
pending. At the slow corner itself the one-cycle kick did not help (note
1.36).

1.35 Kick target under VF
-------------------------

A kick that leaves VQM near the lossless point was tried on the schematic
core. The kick switch was returned to a node held 35 or 55 mV under VF by
a 7 uA sink through 5 or 7.9 kohm of rppd. In vco_start (tt, schematic)
VQM ended the kick 194 and 223 mV under VF at code 63, because from
power-up the switch must lift VQM by about 750 mV against the resting
draw of the Q inverters through that resistance. The master never started
and ended dead at code 63 in both runs, against 613 mVpp without the
change. The kick target must be stiff, so a level shift under VF needs a
follower or a separate low-impedance source. The change was not kept.

1.36 Cutoff at the slow corner
------------------------------

With the one-cycle trial kick and the DAC change of note 1.32, the sign-off
run of commit 94a5f76 on a clean clone again ended at code 63 and 233.38
MHz at the slow corner, with every window short of edges as in note 1.34,
while tt, fast, slow at 100 C and all four mismatch samples landed at 197.1
to 201.7 MHz. Four changes of the regulator were then run through calibrate
at slow, again at 27 C by mistake, and through vco_start at tt, each
redrawn in the layout script. The table counts the 20 ns intervals with
fewer than four vco_clk edges between 0.8 and 3.6 us of the slow
calibrate run, the stops that cost the windows their edges.

.. list-table::
   :header-rows: 1

   * - Regulator
     - Slow, 27 C, cutoff (MHz)
     - Stopped 20 ns intervals
     - vco_start tt, code 0 and 63 (mVpp at the end)
     - core_start
   * - tail 14 uA, XCR 25 um (before the DAC change)
     - 208.16
     - not counted
     - 588, 563, unsettled
     - met
   * - tail halved
     - 199.53
     - 8
     - 523 (settled), 0
     - no figure at slow
   * - tail doubled
     - 199.63
     - 14
     - 537, 706, unsettled
     - met
   * - XCR 35 um
     - 197.01
     - 19
     - 568, 619 (settled)
     - no figure at slow
   * - XCR 15 um
     - 204.60
     - 14
     - 587, 542, unsettled
     - met

The doubled tail (XMAT 8 um, about 28 uA) keeps the master running at
both codes of vco_start and core_start meets its row at every corner, so
it was kept. Its sign-off run on a clean clone (commit 13936a8) ended at
the slow corner at code 60 and 224.29 MHz, still over the row, with tt,
fast, slow at 100 C and the four samples at 198.1 to 200.0 MHz. The row
stays pending after three attempts at the slow corner (two kick cycles,
one kick cycle, doubled tail), and the stops stay until the amplitude loop
of section 4.3 is mended.

1.37 Model capacitances of the wrong sign
-----------------------------------------

The first model bench gave a model cutoff of 317 MHz. It negated the
current of its probe source, but ngspice already reports a source's current
as flowing into its positive node, so every cell capacitance came out
negative. The probe current is now used as it is, and the model lands
within 0.25% of the transistor ladder at tt, slow and fast (model bench on
the extracted core).

1.38 Model distortion 2.5 dB optimistic
---------------------------------------

With only the cell's input cubic (gm3) and output cubic, the model's HD3
read 2.5 dB better than a transient of the transistor ladder. The cell's
cross terms (input squared times output and input times output squared)
were missing. One 31 by 31 DC sweep of input and output is now fitted to
odd terms up to fifth order, and the model's HD3 lies within 0.15 dB of
the transistor ladder's at tt, slow and fast near 99 mV of output. At 313
mV of output (tt) the transistor ladder gave -39.55 dBc against about
-40.7 dBc in the model, so the model's dynamic range is about 0.5 dB
optimistic at tt.

1.39 Bridge switch resistance and the cell load
-----------------------------------------------

A first deck measured the bridge segment's switch at 1344 ohm, because its
source sat on a node that was not at AC ground. On an ideal common-mode
node it reads 686 ohm at tt with 2.25 V of drive. Its comment in the
ladder said 1.5 kohm at 1.7 V and now gives the measured value.
The same runs show each cell heavier than the node sizing assumed: node 1
carries 4 x 80.8 + 2 x 28.6 = 380 fF of cell capacitance at tt against the
324 fF that the fixed capacitors were sized for, so the ladder sits at
197.5 MHz with VF at 2.2 V. Calibration takes this up in the code.

1.40 Master stops after the start kick
--------------------------------------

With the proportional path in, the master survives every trial kick and
code step at tt, slow and fast (whole circuit, schematic, a search-like
sequence of codes 63, 32, 16, 24 and 63, 32, 48, 40 with a one-cycle kick
at each step), but after power-up and the two-cycle start kick it still
stops for 300 to 400 ns. During the kick the weak kick device latches the
master's nodes off balance, the latched master draws more from VQM than
the replica does, and rsup - VQM reads +12 to +30 mV with no oscillation.
The regulator winds the pass gates up by 100 to 170 mV, and when the kick
ends VQM falls 100 to 200 mV under the lossless point. The master then
waits for the integrator to climb back on the dead master's -5 to -7 mV.
Four trials, each on the same whole-circuit sequence at tt and slow:

1. The proportional path alone (0.56 mS into 1.8 kohm and 5 pF): the master
   leaves the start kick at 0.9 to 2.1 Vpp and is dead from 220 to 560 ns.
2. A second kick switch from rsup to VF, so that both inputs are pulled to
   VF: dead from 200 to 600 ns.
3. A kick switch from rsup to VQM, so that the error is held near zero:
   the latched master's extra draw still reads 12 mV through the switch,
   and the master restarts at 520 ns at tt.
4. The regulator's tail switched off during every kick: the start is no
   better, and the master stops after each upward code step, because the
   regulator must raise the current while the kick holds VQM (note 1.41).

The path as committed is the first trial with 2.5 kohm and 5 pF (section
4.3 gives the choice; 7.5 pF was tried and taken back, note 1.43). The
start rows stay open. A kick that does not latch the master, or a start
kick that ends with VQM at the lossless point rather than at VF, are the
next candidates.

1.41 Regulator frozen during the kick
-------------------------------------

The fourth trial of note 1.40 switched the regulator's tail off while kick
was high. At tt the master then stopped for about 200 ns after the upward
step from code 32 to 48, and at slow for about 60 ns after the upward step
from code 16 to 24. An upward step moves the lossless point above VQM,
and only the regulator can raise the current. The switch was removed.

1.42 Schematic calibrate short at slow
--------------------------------------

A calibrate run at slow on the schematic core with the proportional path
ended at code 49 and 192.8 MHz, and at 100 C at code 51 and 188.9 MHz, with
the master at 200.4 MHz in the last windows. The master's integrating
capacitors are trimmed for the drawn core's wiring (section 6.3), so the
schematic master runs about 4% fast and a schematic search lands low. Only
the extracted runs judge the cutoff.

1.43 Cutoff at the slow corner with the proportional path
--------------------------------------------------------

Calibrate at slow (ss, 0 C, 3.0 V) on the extracted core with the path at
2.5 kohm and 5 pF ended at code 63 and 233.6 MHz, against 224.29 MHz before
the path (note 1.36); slow at 100 C ended at code 55 and 198.95 MHz. With
7.5 pF the slow corner ended at 224.6 MHz and slow at 100 C with error set.
Both runs were made outside the configuration, on a copy of the project.
The edge count per 40 ns clock in the slow waveform shows the cause: after
each upward code step the master's amplitude falls to about 300 mVpp some
80 ns after the kick, and the slicer, whose input is coupled through XCS
(54 fF) into its own self-bias of about 10 kohm, drops edges at that
amplitude, so the windows read slow and the search climbs. The master does
not stop there; the slicer misses it.

The sign-off run of 457412b shows it in the slow corner's waveform. The
edges counted in each 40 ns clock after each code step, from the step on,
were:

.. list-table::
   :header-rows: 1

   * - Step to code
     - Edges per clock from the step
   * - 32 (from the coarse trial at 63)
     - 1, 2, 2, 6, 6, 7, 6, 6, 6, 6, 6
   * - 48
     - 0, 8, 1, 6, 8, 7, 8, 7, 8, 7, 8, 8
   * - 56
     - 1, 8, 4, 2, 9, 8, 9, 8, 9, 8, 9, 8
   * - 60
     - 3, 8, 7, 1, 8, 9, 9, 9, 9, 9, 9, 9
   * - 62
     - 5, 9, 8, 0, 8, 9, 9, 9, 9, 10, 9, 9
   * - 63
     - 9, 9, 9, 0, 7, 10, 9, 9, 10, 9, 9, 10

After every upward step the count falls to 0 to 2 in the third or fourth
clock, 80 to 160 ns after the step (rising edges of vco_clk), and the
counting window takes it in,
so each of these trials reads slow and the search ends at code
63 and 233.9 MHz. The path stays at 5 pF and the
cutoff row stays open at slow. The next candidates are a slicer that
counts down to 200 mVpp and a loop that does not undershoot after an
upward step at slow.

1.44 The master's spur through the core's wiring
-------------------------------------------------

In the held state the output carried the master's own frequency at
-46.1 dBc of the 40 MHz tone at tt, against -68.7 dBc on the schematic
core, so the drawn wiring carried about 22 dB of it. Every net of the
first drawn core ran out to a Metal4 spine at the core's edge, and the
master's nodes ran beside the slave cell's outputs, which are the filter's
output nodes, over the core's height; extraction gave 4.5 fF from xn to
soutn. The master's four nodes are now drawn in one piece on each master
cell and joined in the channel under the capacitor row, and the slave
cell's four nets each lie between two vss tracks (section 6.1). Extraction
then gives under 0.1 fF from any master node to a slave net. A held-state
run of the extracted core outside the configuration read -79.4 dBc at tt,
-80.4 dBc at slow and -78.1 dBc at fast, and the same run at gear, reltol
1e-4 and 50 ps agreed within 0.01 dB. 1.45 pF of VF decoupling at the
master (XCF1 to XCF3) was added with the wiring and by itself moved the
spur by less than 1 dB; it stays, as the plan asks for the master's VF
branch to be decoupled. core_start was unchanged. calibrate's spur_dbc in
the sign-off run is given in section 9.

1.45 THD read while the output settles
-------------------------------------

calibrate now reads THD in two successive 100 ns windows and fails unless
they agree within 1 dB. With the first window 100 ns after done, the run
at tt read -53.56 and -55.77 dBc at 27 C and -56.27 and -57.75 dBc at
100 C, and the bench failed at both. THD over a 100 ns window sliding in
10 ns steps over the same records (extracted core, trapezoidal) moved
from -42.3 dBc 50 ns after done to -53.6 dBc at 100 ns, and stayed
within -55.7 to -56.4 dBc from 140 ns on at 27 C (-55.8 to -57.8 dBc at
100 C). The slave's output is still settling from the last trial kick
and the step to the held code for about 140 ns. The first window now
opens 150 ns after done, and the record runs to 4.1 us.

1.46 dac_transfer's operating point through the transient fallback
------------------------------------------------------------------

signoff noted that dac_transfer's sweep converged at one point only
through ngspice's transient operating point. The sweep stepped the code in
counting order, each point starting from the one before, and from code 47
to 48 five level shifters flip at once: Newton, gmin stepping and source
stepping all failed there, at the one point where five latches change
state together, so the latches rather than a floating node were what Newton
could not carry across the step. The sweep now visits the codes in Gray order, so one bit and one
level shifter change between points, and each point is filed under the
code that the DAC's buffers gave it.

1.47 Loop benches on the running master give no margin at code 0
------------------------------------------------------------------

qbuf_loop and igen_loop now break the Q buffer's and the regulator's loops
on the running master (section 7). At tt, code 63 gives a regulator
crossing at 5.8 MHz with 45.6 deg whose residual is too large to count,
and a Q buffer loop that crosses three times with a worst reading of
-99.5 deg. At code 0, with VQM at the bottom of the Q buffer's range, the
regulator's loop gain stays near 1 with the phase near 180 deg up to 50
MHz, and the Q buffer's records carry a residual larger than the tones.
Each bench exits with its reasons, so both rows stay open. The candidates
are a code-0 reading with VQM lifted off the Q buffer's floor (the width
excess of section 4.3) and larger injections at code 0, where the residual
is the master's own envelope.

1.48 Slicer gap at the step to the held code
--------------------------------------------

The edge count per 40 ns clock in calibrate's waveform at tt (extracted
core, run of 7e66adb) reads 7 to 9 through every trial kick and code step
of the search, which is the master running at about 200 MHz with no stop.
At done the search steps from code 39 down to the held code 38 without a
kick, and there vco_clk gives no edge for 37 ns (a 37.4 ns gap between
edges 4 ns after done) before it runs on at 5 ns periods. The record does
not hold the master's nodes, so whether the master slowed its swing under
the slicer's threshold or the slicer alone missed it was not read. The
search is over by then and the THD and spur windows open 150 ns after
done, so no figure moves; the gap is left open with the slicer's threshold
of note 1.43.

1.49 Later bit windows for the slow corner
------------------------------------------

The dip of note 1.43 ends within 160 ns of each upward step at slow, and
the bit windows opened 120 ns after the step. Each bit trial now settles 4
cycles instead of 3 (one kick cycle, then three more), so its window opens
at 160 ns. The start wait went from 5 to 4 cycles, which keeps the start
and the coarse trial as they were. Done rises 96 cycles (3.84 us) after a
synchronous enable instead of 90, 97 cycles (3.88 us) at worst, and
calibrate reads 3.87 us, so the calibration-time row keeps 130 ns of its
4.0 us. calibrate at slow (run of
the working tree with the merged core netlist of section 9, outside the
configuration) then ended at code 52 and 201.20 MHz, against code 63 and
233.9 MHz before, and slow at 100 C at code 56 and 201.85 MHz with the
segments out.

At slow and 100 C that run failed the THD check. The two windows read
-57.17 and -58.87 dBc, 150 and 250 ns after done. THD over a 100 ns window
sliding in 10 ns steps moved by 0.6 dB between 100 and 160 ns after done
and by under 0.4 dB from 160 ns on, so the first window now opens 200 ns
after done and the record ends at 4.4 us. A run that is done by 4.0 us, the
row's limit, still has both windows.

The sign-off run of 0a3c598 (Magic's netlist of the core) ended at code
52 and 201.16 MHz at slow, 56 and 201.81 MHz at slow and 100 C, 38 and
201.46 MHz at tt, 29 and 199.19 MHz at fast, and 199.66 to 201.36 MHz in
the four samples at tt, with error clear and done 3.87 us after enable in
every run. The cutoff row left signoff/pending.

The later window has no margin on every die. calibrate at slow with four
mismatch samples on the merged netlist of section 9.1 (working tree,
outside the configuration) ended at code 52 in samples 1 and 4 (201.30 and
201.17 MHz), at code 63 and 233.17 MHz in sample 2, whose dips after the
steps to 56, 60, 62 and 63 ran 120 to 200 ns after the step, and at code
63 with error set in sample 3. The dip itself is the amplitude loop's
undershoot, and its fix stays with the loop's damping (design review D3
and S1).

A slicer that counts down to a smaller swing was tried first. XRS and XRD
were made four times longer (388 um, patched into the schematic and the
extracted netlist alike), which should lower the self-bias loss at the
slicer's input. At slow vco_clk then gave no edge at all from enable to
the end of the record, so the search read every trial slow. The cause was
not looked into, and the resistors went back to 97 um.

1.50 A stop at the window's start read high with error clear
------------------------------------------------------------

With the bit windows at 160 ns (note 1.49), a stop of the master that
ends before the window opens costs nothing, but one that overlaps the
window's start only lowers the count, so the trial reads slow and the
search ends high with error clear (design review S5). The logic bench
now stops its VCO model against a bit trial's window in five places. The
search as it was (commit 4538d6c) missed three of them, each with error
clear where error must be set. A stop over the start of bit 5's window and
one over the end of bit 4's window ended at codes 39 and 40, inside the
expected 39 to 40, and one running 30 ns into bit 2's window ended at code
44, four codes high.

The search now counts the first and the last two cycles of each window
apart (section 5.2) and sets error when the two differ by more than 2
edges. The logic bench passes with it (980 checks, no failure), and the
planted logic fault still gives 24 failures. In the calibrate runs of the
working tree (extracted core) at tt, slow, slow at 100 C and fast and in the
four samples at tt, the codes, cutoffs and error are those of the sign-off
run of 0a3c598. Counting vco_clk's edges in those waveforms over each
window, from the kick edges and 25 MHz, gave a split of at most 1 edge in
every window, against the limit of 2. Those runs used the first form of
the counters below; the form kept differs only in its gates.

The first form used one 8-bit up/down counter for each edge. The flow then
failed. The falling-edge counter missed setup by 0.394 ns against the 2.22
ns vco_clk period, and detailed placement failed at 91% utilisation of the
120 um core. The counters now count up only, like the window counters, with
6-bit head and tail counters and Gray copies of the tail counters alone. The
logic area grew from 7,442 to 13,267 um^2 (synthesis) and the core from 120
to 160 um, and the flow gives 0.332 ns setup and 0.109 ns hold slack with no
route violation (flow bench, working tree).

1.51 The master drifts after the segments are taken out
-------------------------------------------------------

In vco_step's step 6 (63 to 32 with the segments taken out, note 4.5) the
master's frequency settles within 90 to 105 ns but then falls from about
300 ns after the step, by 1.4% at tt, 1.0% at slow and 1.8% at fast by the
end of the trial. A run of the same
deck at tt with the record 1.54 us longer and the segment's bottom plates
saved (working tree, outside the configuration) shows the cause. With the
segments out, the weak PMOS that parks each bottom plate at VF (0.45 by 20
um, gate on seg) charges the plate from 0 V to VF (2.146 V) at about 4.3 mV
per ns. The frequency holds 222.2 MHz while the plate is under 1 V and then
falls to 218.3 MHz by 900 ns after the step, 1.8% in all, where it stays
(218.27 MHz 2 us after the step). The likely reason is the keeper's own channel, which
the plate sees as more capacitance as its drain nears VF. That was not
looked into further.

The search should not be moved by it. At tt the frequency is within 0.1%
of its final value when bit 4's window opens, 680 ns after the step, bit
5's trial decides 16 codes at once, and the held state has the plates at
VF as the search's last trials do. The later code steps move VF, and with
it the plates' target, by less than the first step, which was not run. A keeper with less channel area would both
shorten and shrink the drift but adds loss to every segment when it is out,
so it was left as it is. vco_follows_step stays open, now also on step 6.

1.52 vco_step has no operating point at code 63 at slow
-------------------------------------------------------

Started at code 63, vco_step's operating point did not converge at slow,
neither directly nor through gmin and source stepping (singular matrix at
the Q buffer's tail node), and the transient fallback failed with a time
step too small. At tt it converged. The bench now takes its operating
point at code 47 and sets code 63 1 ns later, before the start kick. The
cause at code 63 was not found.

2. Calibrate run time and solver settings
=========================================

The calibrate transient starts with VDDA ramping from 0 V, runs to 3.95 us
with ngspice options method=gear reltol=1e-3 and KLU, a maximum step of
50 ps, and saves 24 nodes. The held-state deck keeps the configuration's
reltol=1e-4 and the default solver, because KLU breaks .noise.

The settings were chosen from 400 ns pieces of the first circuit's deck at
tt (schematic), run side by side on a loaded machine. A 25 ps maximum step
took 143 s, KLU with 25 ps 135 s, and a 50 ps step 103 s. The search now
ends 3.63 us after enable instead of 3.91 us, and the bench stops 200 ns
after the latest done.

The table compares every figure of one calibrate run at tt at the chosen
settings with a reference run at reltol=1e-4 (schematic, same circuit, both
with KLU and a 50 ps step, run side by side on the shared machine). The
largest move is 0.19 dB of THD, against a margin of 14.9 dB, so no figure
moves by more than a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol=1e-3
     - reltol=1e-4
   * - calibration time (us)
     - 3.6304
     - 3.6304
   * - code, coarse, error
     - 36, 0, 0
     - 36, 0, 0
   * - cutoff (MHz)
     - 195.76
     - 195.76
   * - passband error (dB)
     - 0.2596
     - 0.2600
   * - THD at 40 MHz (dBc)
     - -52.90
     - -53.09
   * - rejection, 40 against 500 MHz (dB)
     - 45.18
     - 45.15
   * - noise, 1 to 200 MHz (uVrms)
     - 235.7
     - 235.7
   * - power (mW)
     - 35.985
     - 35.985
   * - VQM average (V)
     - 2.1352
     - 2.1352
   * - largest VQ after enable (V)
     - 2.7133
     - 2.7134
   * - transient gain at 40 MHz (dB)
     - -0.3521
     - -0.3519
   * - transient gain at 180 MHz (dB)
     - -1.8038
     - -1.8017
   * - transient CPU time (s)
     - 1107
     - 1783

The first circuit's transient, at a 25 ps step and 4.2 us, took 1152 to
1853 CPU seconds a run with eight runs sharing eight cores.

2.1 Trapezoidal steps
---------------------

Every transient bench now steps trapezoidally at reltol 1e-3 with a
maximum step of 100 ps (calibrate also with KLU and ``set xtrtol=7``,
because ngspice drops trtol to 1 for any XSPICE device). On 1.2 us pieces
of calibrate's deck at tt (schematic), the master ran at 190.45 MHz with
gear at 50 ps, 190.44 MHz trapezoidal at 100 ps, 189.92 MHz trapezoidal at
200 ps and 189.87 MHz with gear at 100 ps, against 190.58 MHz with gear at
25 ps and reltol 1e-4. The trapezoidal piece at 100 ps took 125 CPU seconds
against 320 s with gear at 50 ps.

The table compares the figures of each bench at tt on the extracted core
at the chosen settings with a reference at reltol 1e-4 (gear, 50 ps, the
settings before the change). Every figure that a bench prints was compared.
The largest move against a row's margin is THD at 0.085 dB, against the
0.98 dB margin of the stretch row, a tenth of it.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Reference, reltol 1e-4
     - Chosen
   * - calibrate: code, cutoff
     - 37, 198.75 MHz
     - 37, 198.75 MHz
   * - calibrate: passband error, THD, rejection
     - 0.0822 dB, -45.98 dBc, 47.02 dB
     - 0.0795 dB, -45.90 dBc, 46.85 dB
   * - calibrate: noise, power, VQM, largest VQ
     - 238.79 uV, 36.965 mW, 2.1543 V, 2.7161 V
     - 238.75 uV, 36.965 mW, 2.1542 V, 2.7163 V
   * - calibrate: gains at 40 and 180 MHz, transient and held
     - -0.131, -0.100, -1.286, -1.166 dB
     - -0.133, -0.102, -1.292, -1.169 dB
   * - calibrate: transient CPU time
     - 2062 s
     - 809 s
   * - vco_start: amplitude at codes 0 and 63
     - 588.5, 562.9 mVpp
     - 588.3, 563.5 mVpp
   * - vco_start: final VQM at codes 0 and 63
     - 1.8209, 2.6367 V
     - 1.8209, 2.6365 V
   * - vco_start: CPU time
     - 535 s
     - 252 s
   * - vco_step: VQM and frequency settling
     - 324 to 385 ns, 119.4 to 204.8 ns
     - 324 to 385 ns, 119.7 to 205.3 ns
   * - vco_step: frequency after steps 1 to 4
     - 273.23, 224.36, 247.22, 224.38 MHz
     - 273.16, 224.32, 247.16, 224.34 MHz
   * - vco_step: CPU time
     - 1223 s
     - 531 s
   * - segments: cutoff ratio, tracking, shape change
     - 1.1709, 0.397%, 0.0053 dB
     - 1.1709, 0.402%, 0.0053 dB
   * - segments: master in and out
     - 215.12, 250.89 MHz
     - 215.09, 250.84 MHz
   * - segments: CPU time
     - 841 s
     - 246 s
   * - core_start: amplitude, settling
     - 542 to 619.4 mVpp, 572 to 576 ns
     - 541.7 to 618.1 mVpp, 572 to 575 ns
   * - core_start: CPU time
     - 627 s
     - 275 s
   * - fbuf, qbuf and igen loops: margins
     - 66.73, 17.11, 0.73 deg
     - 66.73, 17.11, 0.73 deg

The vco_start and vco_step reference runs, the calibrate runs at gear and
reltol 1e-3 and the trapezoidal runs shared the machine with other runs.
The remaining vco_start and vco_step figures (kick error, VQ range, slave
swing, VF and amplitudes after each step) were equal to the printed digits
or moved by at most 1 mVpp.

2.2 KLU in every transient and one sweep for the DAC
----------------------------------------------------

The whole run used 11,504 and 12,164 CPU seconds on two clean-clone runs
of the same circuits, at the 12,000 aim rather than under it (section 9).
Two changes cut it. Every transient deck now uses KLU, as calibrate's
transient already did (vco_start, vco_step, segments, core_start and the
loop benches' kicked transient). dac_transfer ran 64 separate operating
points, each from zero through gmin stepping. It now runs one .dc that
sweeps the code from 0 to 63, each point starting from the one before,
with the probe input at -1 mV and +1 mV at each code, and takes the
transconductance from the change of the held current over those 2 mV
instead of from an .ac at 10 MHz. A first version of the new deck had
lost its supply sources and read 0 V at every code, and a nodeset on VF
made the sweep's first point fail to converge, so the sweep starts from
zero as the old operating points did. VF and gm at every code equal those
of the old bench to the printed digits at tt, slow and fast (tt: VF
1.85957 and 2.69859 V at codes 0 and 63, smallest VF step 6.83994 mV,
largest gm step 1.27343%). The bench took 117 CPU seconds at tt against
235 s for the old one run beside it, and 79 s and 11 s at slow and fast.
Raising itl2 to 400 made it slower (222 s), so the default was kept. In
the sign-off run of 79850f5 one point of the sweep at tt converged only
through ngspice's transient fallback, which signoff notes. VF at all 64
codes there equals the old bench's within 10 uV and gm within 4 ppm.

The table compares each bench's figures at tt on the extracted core at
the chosen settings with a reference at gear, reltol 1e-4 and a 50 ps
step, on the circuits of this section, with the CPU time of each run
while seven others shared the machine. Every figure that a bench prints
was compared. Of those not shown, vco_start's kick errors, VQ range and
slave swing equal the reference to the printed digits, vco_step's VF and
amplitude after each step move by at most 1 mV, and the segment bench's
gains at its fixed frequencies move by at most 0.004 dB.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Reference, reltol 1e-4
     - Chosen
   * - calibrate: code, cutoff
     - 37, 198.98 MHz
     - 37, 198.98 MHz
   * - calibrate: passband error, THD, rejection
     - 0.1053 dB, -45.59 dBc, 47.12 dB
     - 0.1027 dB, -45.50 dBc, 46.97 dB
   * - calibrate: noise, power, VQM, largest VQ
     - 239.07 uV, 37.086 mW, 2.1555 V, 2.7203 V
     - 239.03 uV, 37.085 mW, 2.1555 V, 2.7204 V
   * - calibrate: gains at 40 and 180 MHz, transient and held
     - -0.115, -0.086, -1.260, -1.131 dB
     - -0.117, -0.088, -1.267, -1.134 dB
   * - calibrate: transient CPU time
     - 1894 s
     - 661 s (sign-off run of 664f644)
   * - vco_start: amplitude at the end, codes 0 and 63
     - 536.7, 708.1 mVpp
     - 536.5, 706.3 mVpp
   * - vco_start: final VQM, codes 0 and 63
     - 1.8185, 2.6381 V
     - 1.8184, 2.6378 V
   * - vco_start: CPU time
     - 532 s
     - 199 s (232 s without KLU)
   * - vco_step: VQM and frequency settling
     - 161 to 233 ns, 64.2 to 119.5 ns
     - 160 to 233 ns, 64.4 to 119.6 ns
   * - vco_step: frequency after steps 1 to 4
     - 272.86, 224.43, 247.02, 224.42 MHz
     - 272.79, 224.40, 246.97, 224.38 MHz
   * - vco_step: CPU time
     - 1215 s
     - 359 s
   * - segments: cutoff ratio, tracking, shape change
     - 1.17095, 0.385%, 0.0054 dB
     - 1.17092, 0.390%, 0.0054 dB
   * - segments: master in and out
     - 215.02, 250.81 MHz
     - 214.99, 250.76 MHz
   * - segments: CPU time
     - 510 s
     - 194 s (203 s without KLU)
   * - core_start: amplitude, settling
     - 552.0 to 656.2 mVpp, 364 to 620 ns
     - 551.6 to 654.6 mVpp, 364 to 620 ns
   * - core_start: CPU time
     - 432 s
     - 150 s
   * - fbuf, qbuf and igen loops: margins at code 0 and 63
     - 65.67 and 69.80, 71.33 and 21.35, -0.66 and 3.36 deg
     - 65.67 and 69.80, 71.33 and 21.35, -0.66 and 3.35 deg
   * - loops: kicked VQM at code 63
     - 2.6377 V
     - 2.6374 V
   * - loops: CPU time of each bench
     - 260 to 276 s
     - 105 to 122 s

Two figures move by more than a tenth of their margin. vco_step's
frequency settling at tt reads 119.6 ns against 119.5 ns in the
reference, 0.4 ns inside the 120 ns row. The sign-off run of 13936a8,
without KLU, gave the same 119.6 ns, so the move comes from the
trapezoidal step and not from KLU. That row misses at slow and fast and
stands in signoff/pending. Calibrate's THD at tt reads -45.50 dBc against
-45.59 dBc, 0.09 dB of the 0.50 dB left to the stretch row, which gates
nothing. Against the binding THD row the move is 1% of the margin. The
calibrate settings are those of section 2.1 and were not changed here.

2.3 Settings of the circuit with the proportional path
------------------------------------------------------

calibrate steps trapezoidally at most 100 ps at reltol 3e-3 with a 4.1 us
record (reltol 1e-3 and 3.95 us before), the running-master loop benches
at most 150 ps at reltol 3e-3, and segments at most 100 ps at reltol 3e-3
with a 1.0 us record (1.1 us before). Each was run at tt against its
reference at gear, reltol 1e-4 and 50 ps, on the same circuit (extracted
core).

.. list-table::
   :header-rows: 1

   * - Bench: figure (row)
     - Trapezoidal
     - Reference
   * - segments: cutoff ratio (1.15 to 1.21)
     - 1.1713
     - 1.1713
   * - segments: tracking (within 1%)
     - 0.6986%
     - 0.6931%
   * - segments: shape change (at most 0.05 dB)
     - 0.005757 dB
     - 0.005817 dB
   * - segments: CPU time
     - 506 s
     - 1357 s
   * - calibrate at tt: code, cutoff (190 to 210 MHz)
     - 37, 199.28 MHz
     - 37, 199.29 MHz
   * - calibrate at tt: rejection (at least 30 dB)
     - 46.94 dB
     - 47.13 dB
   * - calibrate at tt: passband error (at most 1 dB)
     - 0.111 dB
     - 0.113 dB
   * - calibrate at tt: THD (at most -38 dBc), both windows
     - -55.77 dBc
     - -55.42 and -55.70 dBc
   * - calibrate at tt: noise (at most 400 uVrms)
     - 239.26 uVrms
     - 239.30 uVrms
   * - calibrate at tt: power (at most 50 mW)
     - 43.66 mW
     - 43.66 mW
   * - calibrate at tt: spur (at most -60 dBc)
     - -83.48 dBc
     - -75.61 dBc
   * - calibrate at tt: CPU time
     - 1531 s
     - 4370 s
   * - calibrate at tt and 100 C, 150 ps: code, cutoff
     - 52, 201.37 MHz
     - 51, 199.12 MHz
The trapezoidal calibrate figures at tt are those of the sign-off run of
457412b (100 ps); the reference ran at tt and at tt and 100 C beside
other runs, so its CPU time compares only roughly. The earlier segments settings (trapezoidal at
reltol 1e-3 and 1.1 us) ran beside the segments pair and gave equal
figures in about 590 CPU seconds. Each figure moves by less than a tenth
of its margin but two. At 150 ps the search ended one code above the
reference's at both temperatures (38 against 37 at 27 C, 201.46 against
199.29 MHz), so calibrate's largest step went back to 100 ps, where the
code and cutoff agree. The spur moves by 7.9 dB between the two, more
than a tenth of the margin; both lie 15 dB or more under the -60 dBc row,
where the spur is a few microvolts and the solver's own error is of its
size. The three ran together with
other simulations on the machine, so their CPU times compare with each
other only.

The running-master loop benches were run at tt at 150 ps and reltol 3e-3
and beside their reference (gear, reltol 1e-4, 50 ps), on the same
schedule. Neither row has a margin to take a tenth of, so the table gives
the figures themselves.

.. list-table::
   :header-rows: 1

   * - Bench: figure at code 63
     - Trapezoidal
     - Reference
   * - qbuf_loop: worst margin, crossover
     - -99.54 deg, 7.190 MHz
     - -100.68 deg, 7.188 MHz
   * - qbuf_loop: loop gain at 1, 13 and 95 MHz
     - 8.32, 15.68, -9.04 dB
     - 8.60, 15.68, -9.05 dB
   * - igen_loop: margin before the residual check, crossover
     - 45.64 deg, 5.803 MHz
     - 45.23 deg, 5.782 MHz
   * - igen_loop: loop gain at 2, 6 and 50 MHz
     - 11.95, -0.37, -18.28 dB
     - 10.60, -0.37, -16.06 dB
   * - igen_loop: residual spread over the tones
     - 0.18 to 1.33
     - 0.012 to 0.106
   * - CPU time, igen_loop and qbuf_loop
     - 620 and 569 s
     - 2328 and 2185 s

The Q buffer's loop reads the same at both settings, within 0.3 dB and
1.2 deg at every tone. The regulator's margin moves by 0.4 deg, but the
trapezoidal run carries ten times the reference's residual in the bins
beside the tones, so at 150 ps the bench gives no figure at code 63 where
the reference misses only the 50 MHz tone. The trapezoidal steps leave a
residual of their own at the regulator's break; a figure from igen_loop
needs the reference's settings or a larger injection, which is open with
note 1.47. The runs at the two settings did not run side by side (the
reference ran with less beside it), so their CPU times are rough.

3. Departures from the plan
===========================

The replica is two copies of Inv3 and the mirror is 1:2, so VQM receives
four times the current of an Inv3-sized replica as a 1:4 mirror would give,
with half the replica's share of the offset (section 4).

The replica's common-mode reference is its own set of six diode-connected
inverters, not the master's nodes sensed through resistors. From the kit's
area and fringe capacitance, an rppd of 0.5 um width carries about
0.09 fF/um against 520 ohm/um, so at 200 MHz any
sense resistor longer than about 130 um looks like a distributed line whose
input admittance is about 11 uS in parallel with 9 fF. Two of them on each
master node would cost about 2% of gm and shift the master against the
slave by about 2%, whatever their total resistance, against 0.1% allowed.

The trickle into VQM is matched by half its current into the replica
supply, so that the mirror gives it back and the Q supply carries none of
it in operation.

Vd is 105 mV, not the plan's 96 mV, so that the window of replica offset
in which the master runs at code 63 takes more of the measured spread,
and the Q buffer's matching devices are four times their first area
(section 4.2).

The search takes 96 clock cycles from a synchronous enable (section 5), not
the 85 of the first plan. Each trial needs one cycle after its window closes
to read the count before the next code is set (design note 1.9), and each
bit trial settles for four cycles instead of two, so that its window opens
after the slow corner's dip (note 1.49). The total is 3.88 us at worst,
over the plan's budget of 3.8 us and within the 4.0 us row.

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
18% speed-up with master and ladder moving together (design note 1.23). The
bridging segment is 12.5 fF, 11.8% of C2, which keeps the zero at the same
multiple of the cutoff in both states.

The off plate of each segment is lifted to VF by a long PMOS whose gate is
seg, so the switch junction is reverse-biased by about VF while the
segments are out.

The string carries 14 uA instead of 19 uA, so that its shortest segment
stays above 0.5 um, and the F buffer's trim resistor is 420 ohm to match the
smaller drop across the 1 kohm source of vb.

The loop benches hold VQM's DC through 1 mH, not through a very large
inductor. A running master pins VQM through its amplitude loop, whose
supply current follows the integral of a rise of VQM, so the loop looks
like an inductor from VQM to ground. With 1 mH against the 2.4 pF VQM
capacitor the stand-in rings near 3 MHz, as the amplitude loop did in the
first circuit. A 1 MH inductor left VQM with no DC path at the frequencies
below the supply loops' crossovers, where the mirror's path through VQM
then cancelled the loop gain (qbuf_loop read a loop gain of -1 and
igen_loop one below 1 at 1 kHz, tt, schematic).

The logic's bridges drive and read the kit buffers of frost_top directly.
The co-simulation wrapper carried a second layer of thirteen kit buffers,
which only added devices to the whole-circuit transient.

4. Q loop
=========

4.1 Replica, Vd and mirror
--------------------------

The current generator (frost_igen) holds two copies of Inv3, each split
into halves whose inputs sit Vd above and below cmr, a copy of a VCO node at
rest (two main inverters and one Q inverter, twice over). A regulator
(NMOS pair of 32 um by 4 um) holds the replica's supply rsup at VQM through
two pass devices, and four equal devices feed VQM, so the Q supply carries
twice the replica current. With A the peak amplitude per side, Vov the Q
inverters' PMOS overdrive at rest and delta the sum of offsets referred to
the replica input, the amplitude settles where A^2 = 2 Vd^2 - 4 Vov delta.

Vd is the drop of one current on one rppd unit (1 um by 40 um) on each side
of cmr. The current is vb / Rref, where Rref is eleven such units in series
whose top a five-transistor amplifier and an NMOS follower hold at vb. Vd =
vb Rd / Rref is therefore a resistor ratio and does not move with VF. It is
105.3 to 105.6 mV at tt, slow and fast (DC run of the whole circuit at code
63). A
difference between the current into the upper half and the current out of
the lower half flows into cmr, which is a few hundred ohms.

The table below gives Vd, the regulator's systematic offset and the error
of the 1:2 mirror from DC runs of frost_igen alone (standalone, schematic,
tt, 27 C, VF = VQ = VQM forced), made when Rref was twelve units. The mirror error
compares the current into VQM, less the trickle, with twice the pass
current.

.. list-table::
   :header-rows: 1

   * - VDDA (V)
     - VQM (V)
     - Vd (mV)
     - rsup - VQM (mV)
     - Mirror error
   * - 3.0
     - 1.8
     - 96.2
     - +0.36
     - +0.01%
   * - 3.0
     - 2.7
     - 96.1
     - -1.78
     - -0.17%
   * - 3.3
     - 2.25
     - 96.3
     - 0.00
     - 0.00%
   * - 3.6
     - 1.8
     - 96.4
     - +0.41
     - +0.01%
   * - 3.6
     - 2.7
     - 96.4
     - -0.44
     - 0.00%

At VDDA = 3.0 V and VQM = 2.7 V the pass devices near the edge of
saturation and the regulator's offset rises to 1.8 mV, which is the worst
mirror error (0.17%).

The igen_loop bench does not yet connect the core's seg and vb ports and
stops at its netlist. A copy with those ports added (standalone, tt, slow
and fast) gave a regulator phase margin of 59 to 63 degrees, against at
least 50.

4.2 Offset budget
-----------------

The terms of delta below are estimated from the kit's threshold mismatch
(7 mV um for hv NMOS and 4.5 mV um for hv PMOS, per device) and the sizes
as built. A pair counts both devices. The regulator's load enters through
the ratio of its gm to the pair's (about 0.45), and a mirror error of 1%
counts as 2 mV. The Q buffer's offset moves VQ against VQM, and the
common-mode reference and the holders, whose Q inverters run from VQ, move
cmr by 0.18 times it (a DC run of the whole circuit at tt, code 63, with
VQM forced at 2.65 and 2.70 V and qsense moved by 5 mV).

.. list-table::
   :header-rows: 1

   * - Term
     - Devices
     - Sigma (mV)
   * - Regulator pair
     - XMA1, XMA2, 128 um by 4 um
     - 0.44
   * - Regulator load
     - XMA3, XMA4, 64 um by 4 um
     - 0.18
   * - Replica PMOS
     - eight halves of 6.72 um by 0.45 um, mean
     - 0.91
   * - Common-mode reference
     - twelve diode-connected inverters
     - 0.81
   * - VCO node common mode
     - four nodes of three inverters
     - 0.80
   * - Q inverters' PMOS
     - four of 13.44 um by 0.45 um, mean
     - 0.91
   * - Mirror
     - 80 um by 1 um, four against four
     - 0.31
   * - Vd halves
     - current copies and the two Rd
     - 0.29
   * - Q buffer, through cmr
     - input pair 16 um by 2 um, folding sources 48 um by 2 um, XMN9 and
       XMN10 8 um by 4 um
     - 0.45
   * - Total, root sum of squares
     -
     - 1.88

The kit also draws each device's length and width (3 nm) and mobility,
which the table leaves out. At a gate length of 0.45 um the length term
alone moves one finger's current by about 0.7%, while the mirror's current
exceeds the master's resting draw by only 15 to 17 uA at code 63 (the DC
run below), so the spread is larger than the table gives. A DC operating point of the whole circuit at tt, code 63,
with VQM forced (a run outside the project's benches, made before the Vd
and Q buffer changes below) measured each draw's margin m, the offset that
the replica can take before the mirror's current falls under the master's
resting draw. At VQM = 2.65 V it was 5.7 mV on the nominal die, and 5.6 mV
on average with a standard deviation of 2.7 mV over 24 draws. VQ's offset
from VQM was 5.3 mV of standard deviation there. With one group's mismatch
alone switched on (four or five draws each) the replica gave the largest
spread, about 2.5 mV, the master's cells 1.2 mV and every other group
0.7 mV or less.

A die whose offset exceeds its margin has no amplitude to settle at, and
the loop holds VQM where the master stays stopped. Below the margin the
amplitude settles where A^2 = k (m - delta), with A the peak of one node
and k about 5 V at code 63. The margin grows as Vd^2 and the amplitude
with it, so Vd is set by both ends of the window. The calibrate bench with
the replica offset forced between the Vd string and cmr (tt, extracted
core, nominal die) sets the dead side. With Vd at 96 mV (commit 708c3a0)
the coarse trial at code 63 found the master running at +5.25 mV and
stopped at +5.5 mV. With Vd at 105 mV (eleven units of Rd in Rref) and the
Q buffer's offset halved (a standard deviation of 2.5 mV in VQ over 16
draws of the DC run), it runs at +6.0 mV and stops at +6.5 mV (commit
7e2542f), and the row cutoff_forced_offset holds the search at +5.5 mV.
The other side is the amplitude row: at fast code 63 the master settles at
787.5 mVpp against 800 mVpp (sign-off run of 7e2542f).

4.3 Amplitude loop
------------------

VQM is not an integrating node. The Q inverters' supply conductance g
(0.84 to 2.5 mS, below) settles VQM within a nanosecond to wherever the
mirror's current meets their draw, so the regulator's output is the loop's
integrator, and with matched replica conductances rsup - VQM carries
c (A^2 - A0^2) / g alone. The only damping of the first circuit was the
VCO's own, the immediate fall of VQM with A^2.

The loop is now designed on the envelope model in model/envelope.py. Its
states are ln A, the pass gates, the integrating capacitor and the Q
buffer's output. VQM is algebraic, the mirror is square law and cannot
sink, the regulator clips at its tail current, and the proportional
resistor with the pass gates' capacitance gives the path's pole. The kick
is a conductance from VQM to VF. tests/test_envelope.py checks a loop of
known damping (0.5 from the closed form), the damping's move with the
integrator both ways, the proportional path's factor 1 + m, the loss of
damping when its pole reaches the crossover, a swapped mirror or regulator
sign that must read unstable, the Q buffer path (k_q m > 1 unstable) and
missing or garbled coefficients, which must fail.

The coefficients come from benches/envelope_coefficients.py (make
envelope-coefficients, schematic, since the extracted core is flat):
the master alone with VQM forced at five levels gives the growth rate per
volt kg, the lossless point, the compression beta, the draw per A^2 and g,
the current generator alone with its gate and error forced gives the
mirror's gm_m, the regulator's G and clip, the gate and integrating
capacitances and the proportional resistor, and the core closed through
its neighbours gives the rest amplitude, VQM and the Q buffer's lag. The
table gives the run made with Vd at 96 mV and the Q buffer before section
4.2's change.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - kg (1/(s mV))
     - c/g (mV/Vpp^2)
     - beta (mV/Vpp^2)
     - gm_m/g
     - A0 (mVpp)
     - Damping ratio
     - Settling (ns)
   * - tt, 0
     - 1.54e6
     - 51
     - 20
     - 1.65
     - 554
     - 0.86
     - 29
   * - tt, 63
     - 1.17e6
     - 13
     - 26
     - 1.71
     - 669
     - 0.67
     - 77
   * - slow, 0
     - 1.43e6
     - 72
     - 13
     - 1.70
     - 530
     - 0.99
     - 27
   * - slow, 63
     - 1.12e6
     - 15
     - 20
     - 1.68
     - 651
     - 0.63
     - 88
   * - fast, 0
     - 1.32e6
     - 34
     - 29
     - 1.63
     - 590
     - 0.70
     - 45
   * - fast, 63
     - 1.11e6
     - 10
     - 36
     - 1.75
     - 729
     - 0.80
     - 65

The proportional path has its own pair (0.56 mS, four times the first
pair's area) into 2.5 kohm in series with 5 pF, so m = gm_m G R / g is
about 2.4 at both ends of the range. A scan of the model over 1.8 to
3.5 kohm and 5 to 10 pF set the resistor: 1.8 kohm left code 63 at 0.55 to
0.62 (slow, tt) and 3.5 kohm put code 0 under 0.7. With 7.5 pF the model
gives 0.76 or more at all six points, but that integrator is a fifth slower
than the first circuit's, and a calibrate run at slow 100 C (extracted
core) then ended with error set because the master was still stopped in
the coarse window after the start (note 1.40). 5 pF keeps the integrator's
speed and leaves code 63 at 0.63 to 0.67 at slow and tt, under the target
of 0.7. At the lowest working amplitude of 400 mVpp the model gives 0.40 at
tt and 0.37 at slow at code 63, because both damping terms scale with A0^2
and the code-63 draw term c/g is a quarter of code 0's. The path's pole
with the gates (2.1 to 2.4 pF) sits at 26 to 30 MHz. k_q, the rise of rsup
per volt of VQ above VQM through the reference and holders on VQ, is 0.14
to 0.17, so k_q m stays at 0.4, under the 1 at which the Q buffer's lag
would close a positive loop.

The model against the transient of the same run (the closed core, a
one-cycle trial kick on the running master, settling to 10% of A0):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Peak, transient (mVpp)
     - Peak, model (mVpp)
     - Settling, transient (ns)
     - Settling, model (ns)
   * - tt, 0
     - 828
     - 862
     - 48
     - 9
   * - tt, 63
     - 1336
     - 1624
     - 84
     - 54
   * - slow, 0
     - 784
     - 807
     - 50
     - 8
   * - slow, 63
     - 1384
     - 1679
     - 98
     - 47
   * - fast, 0
     - 834
     - 906
     - 28
     - 14
   * - fast, 63
     - 1121
     - 1350
     - 110
     - 59

The model finds the peak within 9% at code 0 and 20 to 22% high at code
63, and settles 1.6 to 6 times faster than the transient. Its growth
rate is read at small amplitude, and the transient's 10 ns peak-to-peak
window adds about 10 ns. Every trial kick settles inside 200 ns in the
transient. The start is where the model fails: after power-up and the
two-cycle start kick the transient master settles 284 to 318 ns after the
kick at code 0 and is still unsettled 400 ns after it at code 63 (note
1.40), while the model settles in 37 to 97 ns. The kick
latches the master's nodes against the weak kick device, the latched
master draws more from VQM than the replica, and the regulator winds up
during the kick, which the model does not carry.

4.4 Start-up from 0 V
---------------------

vco_start ramps VDDA from 0 V in 20 ns and kicks at 100 ns. Before the kick
the trickle and the regulator lift VQM to 1.5 to 1.9 V at code 0 and 1.9 to
2.25 V at code 63. At the end of the kick VQM is within 80 mV of VF at tt
and fast and within 165 mV at slow (note 1.15). VQ then stays between 1.67
and 2.72 V, and the slave's output stays below 0.1 mVpp, so the slave does
not oscillate.

4.5 Code steps
--------------

vco_step moves the code 47, 63, 47, 55, 47 every 480 ns with a kick at
each step, as the search does (two cycles until note 1.34, one since),
and reads VQM and the VCO's period by period frequency. Its first run (schematic, the circuit as committed)
gave the settling times below, measured from the step. The window opens at
120 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - VQM within 5 mV (ns)
     - Frequency within 0.5% (ns)
     - Frequency at codes 47, 55, 63 (MHz)
   * - tt
     - 182 to 212
     - 117 to 150
     - 241.8, 258.0, 273.1
   * - slow
     - 290 to 346
     - 116 to 158
     - 204.8, 220.2, 234.3
   * - fast
     - 119 to 197
     - 114 to 157
     - 253.8, 269.1, 283.6

With the proportional path (extracted core, run of c501dc0 at the three
corners, one kick cycle a step, trapezoidal at 100 ps) every step kept the
master running, at 597 to 737 mVpp after the steps:

.. list-table::
   :header-rows: 1

   * - Corner
     - VQM within 5 mV (ns)
     - Frequency within 0.5% (ns)
     - Frequency at VF 2.36, 2.51, 2.70 V (MHz)
   * - tt
     - 182 to 219
     - 78.4 to 138.3
     - 223.1, 245.5, 271.2
   * - slow
     - 177 to 234
     - 95.0 to 151.2
     - 186.7, 208.6, 233.1
   * - fast
     - 152 to 204
     - 20.2 to 69.0
     - 235.8, 256.5, 280.9

The frequency follows within the 120 ns row at fast; at tt and slow the
largest steps take up to 138 and 151 ns, and VQM settles in 152 to 234 ns
at every corner, so both step rows stay open.

The search's first bit trial steps from code 63 down to 32 in the same
cycle as the range bit is set (design review S4). vco_step now starts at
code 63 with the segments in, as the search does, so its first four steps
run 63 to 47, 47 to 55, 55 to 47 and 47 to 63. Step 5 is 63 to 32 with
the segments left in, and step 6 is 63 to 32 with the segments taken out
at the same edge. A 31-code step back up to 63 with a two-clock kick lies
between them and is not read. The record grew from 2.42 to 3.86 us. The
table gives the working tree's runs (extracted core) at the three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - VQM within 5 mV, steps 1 to 6 (ns)
     - Frequency within 0.5%, steps 1 to 5 (ns)
     - Frequency at code 32, segments in / out (MHz)
     - CPU (s)
   * - tt
     - 182, 201, 184, 219, 153, 98
     - 125.0, 138.8, 135.3, 80.0, 74.0
     - 187.63 / 220.94
     - 682
   * - slow
     - 177, 203, 181, 234, 103, 97
     - 132.4, 150.6, 140.5, 95.9, 77.2
     - 151.61 / 180.17
     - 584
   * - fast
     - 193, 205, 196, 152, 177, 121
     - 70.2, 44.7, 64.5, 40.5, 77.7
     - 204.31 / 238.37
     - 680

The master kept running through both new steps at every corner, at 565 to
636 mVpp at the end of the trial. At tt and slow the two 63-to-32 steps
settle sooner than the steps of 16 codes, and at fast step 5's frequency
takes 77.7 ns, its longest. With the segments out, though, the frequency drifts
down again from about 300 ns after the step and has not settled by the end
of the trial (note 1.51), so step 6 gives no frequency figure and the row
fails on it at every corner as well.

4.6 Forced offset and mismatch samples
--------------------------------------

The offset was forced by setting delvto of the four replica PMOS devices
from the control block of a copy of the vco_start deck (tt, code 63,
schematic, product netlist unchanged). At +7.5 mV the VCO stopped after the
kick and VQM drifted down through 2.55 V. At -7.5 mV it settled at
999 mVpp with VQM at 2.645 V, against 612 mVpp unforced. A^2 therefore moves
by about 5.2 V times delta, twice the 4 Vov of the square law.

The table below gives the four fixed-seed samples of vco_start at tt
(schematic, the circuit as committed). The draws differ from those of the
earlier sign-off runs because the netlist changed. A start time is missing
where the record ended unsettled or the amplitude was outside the window.

.. list-table::
   :header-rows: 1

   * - Run
     - Code 0 (mVpp)
     - Start, Q settling (ns)
     - Code 63 (mVpp)
     - Start, Q settling (ns)
   * - nominal
     - 499
     - unsettled
     - 612
     - 355, 221
   * - sample 1
     - 545
     - unsettled
     - 478
     - 493, 396
   * - sample 2
     - 559
     - 578, 596
     - 770
     - 246, 209
   * - sample 3
     - 615
     - 481, 501
     - 892
     - none
   * - sample 4
     - 621
     - 472, 489
     - 995
     - none

Two of the four samples exceed 800 mVpp at code 63. The long sweep on the
extracted core is in section 8.

The budget's three sigma was then forced both ways on the circuit with the
proportional path (make forced-offset: tests/cases/forced_offset_plus.patch
and forced_offset_minus.patch put 5.5 mV between the Vd string and cmr in a
copy, and vco_start runs on the schematic at tt, codes 0 and 63 in one
run). The table gives the forced runs of commit 6bcd713 and the unforced
run of commit 94e2f8e, whose circuits are the same. The start time and Q
settling need a settled amplitude by the end of the 700 ns record; the
damping ratio is the post's, read from the envelope's overshoots after each
kick where it has two.

.. list-table::
   :header-rows: 1

   * - Delta
     - Code 0 at the end (mVpp)
     - Code 63 at the end (mVpp)
     - VQM at the end, codes 0 and 63 (V)
     - Damping ratio
     - Start, Q settling (ns)
   * - +5.5 mV
     - 460.3, unsettled
     - 0, stopped
     - 1.818, 2.549
     - 0.53 to 0.99
     - none, none
   * - none
     - 548.7, unsettled
     - 946.1
     - 1.819, 2.715
     - none
     - none, none
   * - -5.5 mV
     - 640.7, unsettled
     - 946.4
     - 1.820, 2.646
     - 0.01 to 0.51
     - none, 356 to 380

At +5.5 mV the master stops at code 63 after the kick and had not
restarted by the end of the record, as at +7.5 mV before. At -5.5 mV and
unforced the master at code 63 ends at 946 mVpp, over the 800 mVpp limit,
and the schematic core's VQ reaches 2.76 to 2.78 V. No run settles within
its window by the end of the record. The schematic master runs about 4%
fast (note 1.42), so these runs show the direction and size of the offset's
effect, and the extracted runs of the sign-off judge the rows. The runs took
164 to 336 CPU seconds each; the spread is the machine's load, as the
three ran beside other work.

5. Search with the range bit
============================

5.1 Sequence
------------

The search runs from the clock edge that first samples a rising enable. The
table gives the phases in 25 MHz clock cycles. The clear of the coarse
trial's count falls on the last four cycles of the start phase, which carry
no kick, so the start phase still takes 10 cycles.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Code, coarse
   * - enable synchroniser
     - 2 (3 when enable meets a clock edge)
     - 100000, 0
   * - start: kick 2, wait 4, settle 4
     - 10
     - 111111, 0
   * - coarse trial: window 4, read 1
     - 5
     - 111111, 0
   * - six bits: kick 1, settle 3, window 8, read 1
     - 6 x 13
     - trial code, coarse held
   * - load final code, assert done
     - 1
     - final
   * - total from enable
     - 96 (97), 3.84 us (3.88 us)
     -

The coarse bit is set at the read of the coarse trial and the first bit
trial starts in the same cycle, so the kick of that trial also covers the
change of the segments. After done the code and coarse are held, the gate
stays closed and the counters stop.

5.2 Counts and thresholds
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
   * - SPLIT_CYCLES
     - 2
     - head and tail of each window, in cycles
   * - SPLIT_LIMIT
     - 2
     - largest head count less tail count, both edges, either sign

error is set by a dead or late window (no edges between the clear and the
gate), by a window whose head and tail counts differ by more than
SPLIT_LIMIT, by a final code of 111111 with the segments out, and by a
final code of 000000 with the segments in. A window that sets error also
reads too slow.

Each edge has a split counter beside its window counter. It counts up while
head is set and down while tail is set. head and tail are set in the clk
domain for the first and the last two cycles of the window and pass
through the same two vco_clk flops as the gate, so the three windows are
delayed alike. The split counter moves one edge at a time and is read
through its Gray copy with the count. A master running steadily gives the
two halves within one edge for each edge, so a split over 2 edges is a stop
or a dip that overlaps the window's start or end (note 1.50).

5.3 Range segments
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

5.4 String DAC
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

5.5 Whole circuit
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

6. Core layout
==============

frost_core is drawn by layout/frost_core.py, a klayout.db script that places
the PDK's PCells (nmosHV, pmosHV, nmos, pmos, rppd, cmim, ntap1, ptap1) and
draws every strap and wire itself. Device sizes, nets and the row order are
held in tables at the top of the script, and they must follow frost_vco and
frost_igen device for device. The script writes build/gds/frost_core.gds
and, from the same tables, the unit cell alone as build/gds/frost_gm.gds
(``make layout``). The GDS files are built, not committed.
doc/frost_core_layout.png is drawn from the GDS by layout/plot_layout.py
(``make layout-png``).

.. image:: frost_core_layout.png
   :width: 60%

6.1 Floorplan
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
       then the four replica copies; a dummy at each end; kick device XMK
       beyond the left dummy
   * - 2
     - PMOS of the same cells, the replica PMOS beside master B's Q
       inverters, a dummy at each end
   * - 3
     - master integrating capacitors and their range segments in one array,
       each segment beside its node's fixed capacitor (XSXP XCXP XSYP XCYP
       XSYN XCYN XSXN XCXN), slicer coupling capacitors XCS and XCD at the
       ends, then the master's VF decoupling XCF1 to XCF3
   * - 4
     - segment switches XMXP to XMXN, each under its segment, with the
       twelve common-mode reference devices, twelve replica holders, Vd
       amplifier and bias between them; then the regulator tail and pair,
       each device of the pair in two parts of eight fingers with a tie
       before each part, the Vd mirror NMOS and the kick level shifter
   * - 5
     - segment plate biases XBXP to XBXN, each above its switch, with
       common-mode reference and holder PMOS between them (wells on vf and vq)
   * - 6
     - PMOS on vdda: kick switch, regulator loads, Vd amplifier load, Vd
       mirror, then the four pass devices and the four mirror devices
   * - 7, 8
     - slicer NMOS and PMOS (thin oxide)
   * - 9
     - rppd resistors (the proportional resistor XRZ among them), Q
       decoupling capacitor XCQ, compensation XCR, Vd filter XCV and the
       regulator's integrating capacitor XCI

Each group of PMOS devices on one well net shares one NWell with its own
tie. Along each transistor row a tie stands before any device that would
end more than 18 um past the last tie, and a device wider than 36 um is
drawn as the fewest equal parts, each a whole share of its fingers, that
are no wider, with a tie before each part. Only the regulator pair XMA1 and
XMA2 (16 fingers, 70.4 um) is that wide. tests/test_latchup.py grows the
substrate ties as the kit's deck does for rule LU.b and fails on any part
of the N+ active left more than 20 um away; the kit's deck flags only an
active that lies wholly out of reach. The farthest N+ active in
frost_core, at the middle of each part of the pair, lies 19.2 um from its
nearest tie (0.1 um growth steps, on the GDS of ``make layout``). A
thick-oxide row is covered by one ThickGateOx shape.

Every pin is strapped on Metal1. A pin on the drain side of its row rises on
Metal2 into the channel above and one on the source side drops on Metal4
into the channel below, where each net has one horizontal Metal3 track. A
net that uses two neighbouring channels crosses the row between them on
Metal4 in the nearest gap between devices. Other nets in several channels
are joined by Metal4 spines beside the rows, on the left for a net whose
pins lie mostly in the left third and on the right otherwise. The master's
four nodes take no spine: each is drawn in one piece on each master cell
and the pieces are joined in the channel under the capacitor row. The slave
cell's nets (sinp, sinn, soutp, soutn), which are the filter's output
nodes, each run between two vss tracks (note 1.44). Each port is labelled
on its Metal3 track.

6.2 Matching
------------

The slave cell sits between the two master cells, so a linear gradient along
the row moves the masters' mean and the slave alike. The four pass devices
XMP0A to XMP0D and the four mirror devices are placed in the order XMP0A
XMP1 XMP2 XMP0B XMP0C XMP3 XMP4 XMP0D, so the pass devices and the mirror
share one centroid along the row. The integrators' capacitors are mirrored so that
their top plates drop straight into the channel that carries the cells'
outputs, and no VCO node needs a spine. The slave's unit capacitors belong
to frost_ladder, which stays schematic, so the array holds the master's
capacitors only.

The drawn cells carry no estimated wire loads. frost_gm lost XCWP and XCWN
(8 fF a side), which the ladder carries for its own cells.

6.3 Extraction and trim
-----------------------

Magic's extraction (``signoff extract signoff/frost_core.toml frost_core``,
capacitance only) gives 2119 fF of wiring capacitance over the whole core,
of which vqm carries 195 fF and vf 149 fF. The table gives what the wiring
adds to each VCO node, summed over every capacitor that touches the node.

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - To vss
     - To the other VCO nodes
     - Other nets
   * - xp
     - 55.1 fF
     - 23.2 fF
     - 8.5 fF
     - 23.4 fF (kick 9.9 fF, vf 5.4 fF)
   * - xn
     - 51.4 fF
     - 19.7 fF
     - 15.1 fF
     - 16.6 fF (vf 5.3 fF, soutn 4.5 fF)
   * - yp
     - 51.0 fF
     - 15.6 fF
     - 23.9 fF
     - 11.5 fF
   * - yn
     - 48.9 fF
     - 20.8 fF
     - 16.5 fF
     - 11.6 fF

Each segment's bottom plate (bxp to byn) carries 13 to 16 fF, 8 to 9 fF of
it to vss.

The ladder's unit cells carry 8 fF of estimated wiring a node, so the
extracted master must have the schematic master's node capacitance plus
8 fF. The trim below is made on the fixed integrating capacitors XCXP to XCYN,
in both the schematic and the layout script. The schematic master with the
trim therefore runs about 4% fast against the slave, so every whole-circuit
bench runs the extracted core (note 1.31).
The trim is smaller than the wiring in the table, because the schematic's
devices (pre_layout=1) carry their own fringe and overlap estimates, which
the extracted devices (pre_layout=0) drop. A first trim by the whole wiring
beyond 8 fF (46 to 55 fF a node) left the extracted master 3.2 to 3.7%
fast. The trim was then set from the frequency, and spread over the four
nodes as the wiring is.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Before
     - Trimmed
   * - XCXP
     - 17.99 um, 488 fF
     - 17.57 um, 466 fF
   * - XCXN
     - 17.99 um, 488 fF
     - 17.64 um, 470 fF
   * - XCYP
     - 19.12 um, 551 fF
     - 18.64 um, 524 fF
   * - XCYN
     - 19.12 um, 551 fF
     - 18.67 um, 526 fF

The comparison run holds VF at 2.30 V at tt, with the core's neighbours of
core_start, and reads the master's frequency over the last 300 ns of a
1200 ns record. The reference is the schematic core with the capacitors
before the trim and 8 fF (cparasitic) added on each VCO node in the bench.
The comparison deck was run by hand and is not kept as a bench.

.. list-table::
   :header-rows: 1

   * - Segments
     - Reference
     - Extracted, trimmed
     - Difference
   * - in (seg high)
     - 211.60 MHz
     - 211.95 MHz
     - +0.17%
   * - out (seg low)
     - 249.29 MHz
     - 247.21 MHz
     - -0.83%

With the segments in, the master agrees with the reference within 0.3%.
With them out, the bottom-plate parasitics stay in series with each segment,
which the schematic does not model, so the master's range ratio is 1.166
against 1.178 (note 1.28).

6.4 Checks
----------

The table gives the results of ``signoff run signoff/frost_core.toml`` in
the clean-clone CI run of 7e2542f. Mismatch was not simulated.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck of the PDK
     - no violation in frost_core or frost_gm
   * - Latch-up reach, tests/test_latchup.py (same CI run)
     - every part of the N+ active in frost_core and frost_gm within 20 um
       of a substrate tie
   * - LVS
     - frost_core: 174 devices and 18 ports match; frost_gm: 12 devices and
       7 ports match
   * - planted fault layout_mirror_drain
     - caught by LVS
   * - pex
     - 2767 fF of wiring in frost_core, 38.3 fF in frost_gm

The core_start bench holds the extracted core with the Q buffer on vqm, a
kit buffer on vco_clk and a ladder output node on the slave cell, raises
the supplies from 0 V and kicks once for two 40 ns clock cycles. The table
gives the settled differential amplitude of the master in that run
(extracted core), against 150 to 800 mVpp (row core_vco_starts). The
settling time is counted from the end of the kick to the point where the
amplitude stays within 10% of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - VF = 1.86 V
     - VF = 2.70 V
   * - tt
     - 600.8 mVpp, settled in 275 ns
     - 723.9 mVpp, settled in 301 ns
   * - slow
     - 576.2 mVpp, settled in 408 ns
     - 703.0 mVpp, settled in 586 ns
   * - fast
     - 635.6 mVpp, settled in 187 ns
     - 784.3 mVpp, settled in 301 ns

In that run the master swings during the kick in every case but fast at
VF = 2.70 V, where it reaches 21 mVpp. In every case its swing falls under
20 mVpp in 10 ns windows within 80 ns of the kick's end and stays there
until 110 to 460 ns after it (note 1.30), which sets the settling times. The record
ends at 1.2 us, with trapezoidal steps of at most 100 ps at reltol 1e-3,
and saves the two VCO nodes and vqm. The bench's three runs took 827 CPU
seconds and the whole sign-off run of frost_core 305 s of wall time.

7. Supply loop benches
======================

fbuf_loop stays an .ac bench (benches/loop.py fbuf). It places frost_top
through benches/hookup.sp at codes 0 and 63, kicks the master and runs
250 ns of transient, then holds VQM's DC at the average of the last 50 ns
through 1 mH, which leaves VQM free at the F buffer's crossover, breaks the
loop at fsense by giving the hookup's tie an AC value, injects a current at
vf, and combines the two runs in model/measure.py.

The Q buffer's and the regulator's loops close through the master's
envelope, so qbuf_loop and igen_loop run benches/master_loop.py, a
transient of the running master: the drawn core with its neighbours (the
Q buffer, the slave ladder on VQ and VF, the logic's kick buffer), VF
through the F buffer's closed-loop output impedance (0.67 uH at code 0 and
0.32 uH at code 63 from an .ac of frost_top at tt, extracted core), and
the supplies from 0 V. The master starts with a two-cycle kick at code 0,
runs 600 ns, is read, steps to code 63 with a one-cycle kick, runs 300 ns
and is read again. Each reading is a window of whole periods of every
tone, after a 150 ns lead in which the tones ramp up. The low tones sit on
odd bins, so the even bins beside them hold the residual and the products
of two tones. The Q buffer's loop is broken at qsense by a series source
(one window of 1 us, 14 tones from 1 to 95 MHz). The regulator's is broken
at the pass gates, between rdrive and rgate, by a series voltage source in
one window and a shunt current into rdrive in the next (two windows of
500 ns, 10 tones from 2 to 50 MHz), combined by the two-injection formula.
model/measure.py reads the phasors over whole periods after removing a
drift line through each window's ends, checks every injection against its
set amplitude, and gives a tone no figure when the residual in the bins
beside it moves its loop gain by more than 10%. The margin is the worst
over every crossing. tests/test_measure.py reads a first-order loop from
the transient of an RC deck (tests/cases/loop_tran.cir) with its known
margin, a swapped sign that must read unstable, a window of unwhole
periods and a missing tone, which must fail; tests/test_master_loop.py
checks the schedule and the bench's failures.

The first cut of the bench (1.5 us and 2 us windows, 600 ns after every
kick, 100 ps steps at reltol 1e-3) ran 8.6 us of transient for igen_loop
and did not finish within the bench's 30 minutes at tt on a loaded
machine. The windows, leads and step above bring the records to 3.73 us
(igen_loop) and 3.43 us (qbuf_loop). The run at tt (extracted core,
trapezoidal at 150 ps and reltol 3e-3, 620 and 569 CPU seconds on a
machine running 16 simulations on 8 cores) gave:

.. list-table::
   :header-rows: 1

   * - Loop, code
     - Loop gain
     - Figure
   * - Q buffer, 0
     - -1.1 dB at 1 MHz, falling to -15.6 dB at 11 MHz, a peak of 23 dB
       at 19 MHz, 1.9 dB at 33 MHz and -0.9 dB at 47 MHz
     - none: the residual moves the loop gain by 0.14 to 45 times at every
       tone, and the gain is under 1 at the lowest tone
   * - Q buffer, 63
     - 8.3 dB at 1 MHz, crossing near 4 MHz and again near 7 MHz, a peak of
       15.7 dB at 13 MHz with the phase through 180 deg, and crossing near
       40 MHz
     - -99.5 deg at 7.19 MHz, residual inside 10% at every tone
   * - regulator, 0
     - 0.3 to 9.1 dB from 2 to 50 MHz with the phase at 150 to 180 deg
     - none: no crossing below 50 MHz
   * - regulator, 63
     - 11.9 dB at 2 MHz, crossing at 5.8 MHz, -18.3 dB at 50 MHz
     - 45.6 deg at 5.8 MHz, but the residual moves the loop gain by 16 to
       133% at every tone

At code 0 VQM and VQ both sit at 1.8196 V, the resting point at the
bottom of the Q buffer's range, and neither loop reads as a linear loop
there. At code 63 the regulator's loop crosses once with about 46 deg, and
the Q buffer's loop peaks near 13 MHz, where the closed amplitude loop
has its natural frequency (section 4.3). Both rows stay open (note 1.47).

8. Mismatch sweep
=================

make mismatch-sweep ran vco_start at tt with 20 fixed-seed mismatch draws
(extracted core with the proportional path, trapezoidal settings, commit
c501dc0). Each run starts from 0 V and kicks once, at code 0 and at code
63. The post gives each figure on its own: the amplitude and start time
where the amplitude settles within 10% by the end of the 700 ns record,
the damping ratio where the envelope swings through its final value, and
the Q settling where VQM settles within 5 mV.

At code 0 all 21 runs settle, at 413.1 to 598.5 mVpp, starting in 398 to
587 ns, with a damping ratio of 0.435 to 0.531 and VQM settled in 415 to
500 ns (none in sample 2). VQ dips to 1.656 to 1.703 V after the kick.
The table below sorts the runs by their outcome at code 63.

.. list-table::
   :header-rows: 1

   * - Outcome at code 63
     - Runs
     - End of record (mVpp)
     - Start, Q settling (ns); damping
   * - settled in the window
     - nominal, samples 3, 7, 9, 14, 15, 18
     - 697.1 to 783.5
     - 441 to 596, 405 to 477 (none in sample 9); 0.77 to 0.79 where read
   * - over 800 mVpp
     - samples 5, 6, 10, 11, 13, 20
     - 802.9 to 1136.3
     - none; 0.05 to 0.19 where read
   * - still moving at the end
     - samples 8, 19
     - 793.8, 775.6
     - none
   * - restarting after a stop
     - samples 1, 12, 16, 17
     - 3.3 to 166.0
     - none
   * - dead at the end
     - samples 2, 4
     - 0
     - none; 0.92 before the stop

The proportional path has ended the deaths at code 0: the sweep before it
(commit 1b6a101) had no run settled at code 0, and this one has all of
them. At code 63 the offset sets the outcome as the budget of section 4.2
predicts: the draws on the dead side of the window stop after the kick or
restart late, and those on the other side settle over 800 mVpp with little
damping, since the loop's damping falls with the rest amplitude's draw
term (section 4.3). Every run misses vco_start_time (300 ns) and the
code-0 runs miss slave_q_supply_low, so the rows stay pending.

9. CI run time
==============

The first circuit's whole run on a clean clone took 37 minutes and 16,712
CPU seconds. The landing before the extracted core passed CI in 3,130 s of
wall time. With the extracted core, each calibrate transient took about
1,490 CPU seconds at gear and 50 ps (tt), and 810 s at the trapezoidal
settings of section 2.1.

The CI run of commit 1b6a101 (extracted core, trapezoidal settings) took
1,784 s of wall time, and the times printed at the end of .ci/run give
11,106 s of user and 62 s of system time for its children, 11,168 CPU
seconds in all, under the 12,000 that fit 120 minutes on 2 cores. Its
signoff spec group took 1,585 s. That run failed only on the cutoff row at
the slow corner (note 1.34).

.ci/run on a clean clone of commit 13936a8 (doubled regulator tail, one
kick cycle a trial, split DAC leg) took 1,699 s of wall time on this
machine's 8 cores, with 11,446 s of user and 58 s of system time for its
children, 11,504 CPU seconds in all. signoff run took 1,509 s on
signoff/frost.toml and 178 s on signoff/frost_core.toml. It failed only on
the cutoff row at the slow corner (note 1.36), which was then added to
signoff/pending. .ci/run on a clean clone of the next commit, 664f644,
whose circuits and benches are the same, passed in 1,796 s of wall time
with 12,100 s of user and 63 s of system time, 12,164 CPU seconds. The
same work thus took 5.7% more CPU time on the second run, and the whole
run sits at the 12,000 CPU-second aim rather than under it. The eight
calibrate runs took 5,308 CPU seconds of it.

Section 2.2 then put KLU into every transient and made dac_transfer one
sweep. The benches that changed took about 10 to 65% less CPU time in
runs side by side (for example vco_start 199 against 232 s, dac_transfer
117 against 235 s at tt). The model bench (about 9 s a corner) and three
planted faults (248 s of wall time for the faults check) were added.
.ci/run on a clean clone of commit 79850f5 passed (SIGNOFF OPEN for frost
with every miss in signoff/pending, the three faults caught, SIGNOFF PASS
for frost_core) in 2,044 s of wall time, with 12,418 s of user and 77 s of
system time for its children, 12,494 CPU seconds. signoff run took 1,848
s on signoff/frost.toml and 178 s on signoff/frost_core.toml. The run is
over the 12,000 aim.

Nearly all of the rise is calibrate. Its eight transients took 715 to 822
CPU seconds each, 6,548 s in all, against 653 to 674 s each (5,308 s) in
the run of 664f644, with the same deck and circuits that are equal device
for device. The rest of the run fell from 6,856 to 5,946 CPU seconds.
To find whether the circuit files' new hierarchy (frost_inv and the DAC's
subcircuits) had slowed calibrate, the calibrate bench was run at tt on
the commits before and after that change side by side, alone on the
machine: 725 and 773 s at 27 C, 750 and 751 s at 100 C, with equal codes
and cutoffs. The same deck thus takes 10 to 20% more CPU time now than in
the earlier run, with no change of circuit, and the CPU seconds of a whole
run have ranged from 11,168 to 12,494 over the four runs measured. A cut that holds
the aim with that spread needs about 2,000 CPU seconds more, most of it
from calibrate, and was not found. .option bypass=1 left vco_start's CPU
time unchanged (192 against 194 s).

.ci/run on a clean clone of commit d65c75d, which changes only documents
and the datasheet's results generator against 79850f5, passed
in 1,854 s of wall time with 11,187 s of user and 69 s of system time,
11,256 CPU seconds, under the aim. signoff run took 1,678 s on
signoff/frost.toml and 162 s on signoff/frost_core.toml, the faults check
248 s and 243 s in the two runs. Every figure of its values.csv equals
that of the run of 79850f5. Its calibrate transients took 610 to 716 CPU
seconds each, 5,388 s in all. The two runs of the same work thus differ
by 1,238 CPU seconds, nearly all of it in calibrate, and the aim is met
by the later run with 744 s to spare and missed by the earlier one.

A third .ci/run, on a clean clone of commit 6003e10, passed in 1,984 s
of wall time with 11,885 s of user and 72 s of system time, 11,957 CPU
seconds, 43 s under the aim. That commit places the vcm reference of
dac_transfer, segments and the model bench from frost_inv, as frost_top
does, and moves the benches' CPU-time helper into one module. Its
values.csv equals that of the run of d65c75d, and its calibrate
transients took 639 to 746 CPU seconds each, 5,695 s in all. The aim is
thus met by two of the three runs, with no margin against the spread of
this machine.

The circuit with the proportional path and the doubled replica runs
heavier. .ci/run on a clean clone of commit 457412b, alone on this
machine's 8 cores, passed (SIGNOFF OPEN for frost with every miss in
signoff/pending, the three faults caught, SIGNOFF PASS for frost_core) in
3,958 s of wall time, with 24,219 s of user and 93 s of system time for
its children, 24,312 CPU seconds. signoff run took 3,538 s on
signoff/frost.toml (its spec group 3,101 s, the faults 436 s) and 374 s on
signoff/frost_core.toml. .ci/run now prints the CPU seconds of each bench
run from its log; summed by bench they are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds
   * - calibrate
     - 8
     - 11,790
   * - vco_start
     - 7
     - 2,615
   * - vco_step
     - 3
     - 2,190
   * - igen_loop, qbuf_loop (running master)
     - 3 and 3
     - 1,534 and 1,489
   * - segments
     - 3
     - 1,231
   * - core_start (frost_core)
     - 3
     - 1,039
   * - fbuf_loop
     - 3
     - 926
   * - planted faults (fbuf_loop, model, logic_bench)
     - 7
     - 763
   * - flow, dac_transfer, logic_bench, model, logic_reset
     - 9
     - 532

.ci/run on a clean clone of commit 799a5c6, the reference for the cut,
ran next on the same machine, alone, and passed in 3,554 s of wall time
with 21,925 s of user and 94 s of system time, 22,019 CPU seconds
(signoff run 3,206 s on signoff/frost.toml, 325 s on
signoff/frost_core.toml). Its eight calibrate transients took 1,183 to
1,425 CPU seconds each, 10,502 s with the held decks, against 610 to
822 s each in the earlier runs of the same deck recorded above, so this
machine runs the same work about 1.8 times slower than the one those runs
used. Side by side, the run of 457412b takes 2,293 CPU seconds (10%) more
than the reference rather than a third less. Its calibrate takes 1,288 s
more: the circuit holds twice the replica and reference devices, the
proportional path and the decoupling, the record is 4.1 us against
3.95 us for the second THD window, and reltol 3e-3 saved little at a
100 ps step, while the 150 ps step that would have cut a third of the
steps moved the search by one code (section 2.3). The two running-master
loop benches take 3,023 s (the reference's .ac benches print no CPU time
of their own), and segments about 14% less than before (section 2.3). The cut and the
11,000 CPU-second budget are not met; the levers left are calibrate's
step with a check that keeps the code (a finer step only near each count
window), fewer saved nodes, and benches that hold the core with its
neighbours for the start and step rows.

.ci/run on a clean clone of commit 0a3c598 (bit windows 160 ns after the
step, calibrate's record 4.4 us) passed in 4,072 s of wall time on the
same 8 cores, alone (SIGNOFF OPEN for frost with every miss in
signoff/pending, the three faults caught; SIGNOFF PASS for frost_core),
with 24,627 s of user and 101 s of system time for its children, 24,728
CPU seconds. signoff run took 3,649 s on signoff/frost.toml and 379 s on
signoff/frost_core.toml. Summed by bench: calibrate 11,426 (eight runs,
1,402 to 1,459 s each), vco_start 2,872, vco_step 2,422, igen_loop 1,664,
qbuf_loop 1,456, segments 1,406, core_start 1,040, fbuf_loop 783, the
planted F buffer fault 764, and 686 for the rest. Every bench but
calibrate is unchanged against 457412b and gave equal figures, so their
CPU seconds show this machine's spread between runs (vco_start 2,872
against 2,615, segments 1,406 against 1,231). Against the reference this
is 12% more, and the cut and the budget stay unmet.

The runs of this section so far were made on one machine. .ci/run on a
clean clone of commit a88a2f3 (window split check, vco_step with the
63-to-32 steps) ran on another machine of the same kind, with 8 cores,
alone, and passed in 2,594 s of wall time (SIGNOFF OPEN for frost with
every miss in signoff/pending, the three faults caught; SIGNOFF PASS for
frost_core), with 14,891 s of user and 80 s of system time for its
children, 14,971 CPU seconds. signoff run took 2,354 s on
signoff/frost.toml and 208 s on signoff/frost_core.toml. Summed by bench:
calibrate 7,115 (eight runs, 883 to 898 s each), vco_step 2,039, vco_start
1,510, igen_loop 850, qbuf_loop 752, segments 665, core_start 583, the
planted F buffer fault 450, fbuf_loop 438 and 435 for the rest. .ci/run on
a clean clone of the reference 799a5c6 ran next on the same machine,
alone, and passed in 1,791 s of wall time with 10,707 s of user and 65 s
of system time, 10,771 CPU seconds. This machine runs the same work about
twice as fast as the first, so only runs side by side compare. a88a2f3
takes 39% more CPU time than the reference. vco_step's longer record
(3.86 against 2.42 us) accounts for about 760 s of it, taking CPU time in
proportion to the record, and the rest is the
changes measured above (calibrate's 4.4 us record and larger circuit, the
running-master loop benches). The cut of a third and the 11,000
CPU-second budget stay unmet.

.ci/run on a clean clone of c8d9eac, which changes only documents, the
datasheet's generated table and plots and signoff/pending's reasons after
a88a2f3, then passed on the same machine, alone, in 3,134 s of wall time
with 16,416 s of user and 85 s of system time, 16,501 CPU seconds
(signoff run 2,831 s and 269 s). Every figure of values.csv equals the run
of a88a2f3. The same work took 10% more CPU time, and vco_step alone 3,195
against 2,039 s, so the machine's spread between runs is as large as the
changes compared here.

.ci/run on a clean clone of 509da40, which changes only the datasheet and
the README after 8e1b366, ran on another machine of the same kind, with 8
cores, alone, and passed in 3,252 s of wall time (SIGNOFF OPEN for frost
with every miss in signoff/pending, the three faults caught; SIGNOFF PASS
for frost_core), with 18,059 s of user and 99 s of system time for its
children, 18,158 CPU seconds (signoff run 2,883 s and 338 s). The results
table that doc/results_table.py makes from its folders equals the one from
the run of a88a2f3. Summed by bench: calibrate 8,444 (eight runs, 1,033 to
1,102 s each), vco_step 2,619, vco_start 1,682, igen_loop 1,008, qbuf_loop
958, core_start 904, segments 743, fbuf_loop 581, the planted F buffer
fault 565 and 499 for the rest. The reference 799a5c6 was not run on this
machine, so this figure is compared with no reference run beside it. The
CPU-time budget stays unmet.

On a third machine of the same kind, with 8 cores, .ci/run ran twice, each
time alone. On a clean clone of 3a2656b, whose core layout draws each
regulator pair device in two parts with a tie between them (section 6.1),
it failed in 3,160 s of wall time, with SIGNOFF FAIL for frost because
cutoff_mismatch failed at tt sample 3 and SIGNOFF PASS for
frost_core, and took 18,891 s of user and 95 s of system time for its
children, 18,986 CPU seconds (signoff run 2,881 s and 234 s). On a clean
clone of 0de71c0, which adds that run's figures to the documents and the
row to signoff/pending, it passed in 2,964 s (SIGNOFF OPEN for frost with
every miss in signoff/pending and the three faults caught; SIGNOFF PASS for
frost_core) with 16,181 s of user and 86 s of system time, 16,266 CPU
seconds (signoff run 2,664 s and 271 s), and the results table that
doc/results_table.py makes from its folders equals the one from 3a2656b.
Summed by bench in the second run: calibrate 7,288 (eight runs, 890 to
929 s each), vco_step 2,432, vco_start 1,631, igen_loop 904, qbuf_loop
839, segments 758, core_start 748, the planted F buffer fault 571,
fbuf_loop 493 and 454 for the rest. In the first run calibrate took
9,870 s (1,198 to 1,259 s a run) for the same decks, so the spread between
two runs on one machine is again as large as a change would have to be to
show. The reference 799a5c6 was not run on this machine. The CPU-time
budget stays unmet.

On a fourth machine of the same kind, with 8 cores, .ci/run on a clean
clone of 7e2542f (Vd of 105 mV, the matched Q buffer and the calibrate run
with the replica offset forced, section 4.2) passed alone in 3,211 s of
wall time (SIGNOFF OPEN for frost with every miss in signoff/pending and
the three faults caught; SIGNOFF PASS for frost_core), with 18,977 s of
user and 97 s of system time for its children, 19,075 CPU seconds (signoff
run 2,870 s and 305 s). Summed by bench: calibrate 8,463 (eight runs,
1,024 to 1,085 s each), vco_step 2,445, vco_start 1,938, igen_loop 1,023,
the forced-offset calibrate 914, qbuf_loop 888, core_start 827, segments
796, fbuf_loop 589, the planted F buffer fault 547 and 479 for the rest.
On the same machine, alone, a clean clone of a9f664e (the documents with
those figures) passed in 2,760 s (signoff run 2,464 s and 256 s) with
16,046 s of user and 84 s of system time, 16,131 CPU seconds, and the
results table equal: calibrate 6,934 (843 to 887 s a run), vco_step 2,283,
vco_start 1,570, the forced-offset calibrate 850, igen_loop 820, qbuf_loop
748, core_start 714, segments 713, fbuf_loop 486, the planted F buffer
fault 458 and 406 for the rest. The runs of the two commits, whose
circuits are the same, differ by 18% in CPU time. The reference 799a5c6
was not run on this machine. The CPU-time budget stays unmet.

9.1 Merged fingers
------------------

Magic extracts every finger of the drawn core as its own transistor, 457
of them, where the schematic gives many of them as one device with ng set. Each PSP
instance costs the same per time step whatever its width, so the core's
fingers take about half of calibrate's time. layout/merge_fingers.py
writes Magic's netlist again with each set of parallel fingers (same
model, gate, bulk, length and finger width, drain and source the same two
nets in either order) as one device of the summed width, areas and
perimeters and ng equal to the count, which is how the kit's subcircuit
describes a multi-finger device. Every wiring capacitor and resistor is
kept. The merged netlist holds 90 transistors, and signoff accepts it as
the cell's extraction (it matches the schematic). tests/test_merge_fingers.py
checks the sums, a finger drawn the other way round, devices that must stay
apart, and garbled or missing input.

A 600 ns piece of calibrate's deck at tt took 164 CPU seconds on Magic's
netlist and 78 s on the merged one, and 141 s with the slave ladder taken
out instead, so the ladder is not where the time goes. The table compares
runs of the working tree (search as in commit 457412b) on the merged
netlist with the sign-off run of 457412b on Magic's, both with eight runs
sharing the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Merged
     - Magic's
   * - calibrate tt: code, cutoff
     - 38, 201.49 MHz
     - 37, 199.28 MHz
   * - calibrate slow: code, cutoff, master
     - 63, 233.94 MHz, 232.92 MHz
     - 63, 233.89 MHz, 233.12 MHz
   * - calibrate fast: code, cutoff, master
     - 30, 200.95 MHz, 200.56 MHz
     - 30, 200.91 MHz, 200.62 MHz
   * - THD tt, slow, fast (dBc)
     - -56.07, -62.86, -55.09
     - -55.77, -62.85, -55.07
   * - spur tt, slow, fast (dBc)
     - -76.8, -79.6, -87.2
     - -83.5, -79.2, -74.4
   * - noise tt, slow, fast (uVrms)
     - 239.2, 211.1, 281.7
     - 239.3, 210.2, 280.5
   * - vco_start tt: amplitude, start, VQM settling
     - 547.6 and 706.2 mVpp, 419 and 520 ns, 455 and 480 ns
     - 547.9 and 697.1 mVpp, 419 and 520 ns, 455 and 477 ns
   * - vco_step tt: frequencies, frequency settling
     - 270.94, 222.92, 245.36 MHz, 78.6 to 139.3 ns
     - 271.15, 223.06, 245.53 MHz, 78.4 to 138.3 ns
   * - CPU seconds: calibrate transient tt, slow, fast
     - 847, 811, 843
     - 1,491, 1,387, 1,380
   * - CPU seconds: vco_start tt, vco_step tt
     - 238, 515
     - 396, 750

At equal codes the master runs 0.03 to 0.09% slower on the merged netlist
and the cutoff moves by 0.05 MHz. At tt the trial at code 38 counted 128
edges on the merged netlist and 129 on Magic's (vco_clk's edges in the 320
ns from 120 ns after the step, read from the saved waveforms), one either
side of the threshold of 129, so the search kept code 38 on one and code 37
on the other, 2.2 MHz apart and both inside the row. The spur readings
move by up to 13 dB between the two netlists at equal codes; they lie 14 to
27 dB under the row on both, and section 2.3 found the same spread between
solver settings. Every other figure moves by under a tenth of its margin.

The mismatch samples are another matter. A run is one sample and ngspice
draws each instance's mismatch in turn, so the merged netlist gives each
seed another die. calibrate on the merged netlist of an earlier circuit
(Vd of 96 mV, the bit windows of note 1.49, tt and its four samples) read
201.79, 198.01 and 201.46 MHz for samples 1, 2 and 4. Sample 3's master at
code 63 ran from 300 to 580 ns after the start kick and then decayed to no
edge by 660 ns, while VQM stayed at 2.620 V, so its coarse window counted
under a quarter of the target and set error. That die lay outside the
offset window of section 4.2, which has since been widened, and the merged
netlist has not been run with the present circuit. The sign-off runs
Magic's netlist, and make merged-calibrate repeats the merged run.

10. Crossings
=============

Each block's shortest bench was run once at the six crossings of the
specified ranges that the three corners leave out: ss_cold_high (ss, 0 C,
3.6 V, wcs), ff_hot_low (ff, 100 C, 3.0 V, bcs), ss_hot (ss, 100 C, 3.0 V,
wcs), ff_cold (ff, 0 C, 3.6 V, bcs), ss_bcs (ss, 0 C, 3.0 V, bcs) and
ff_wcs (ff, 100 C, 3.6 V, wcs), each with the logic supply of its corner.
The corners are in benches/crossings/frost_crossings.toml and
benches/crossings/frost_core_crossings.toml, and make crossings runs them
outside CI.
The table gives the figures of that run against their limits. dac_transfer
runs schematic blocks, and the other benches run the extracted core.

.. list-table::
   :header-rows: 1

   * - Block (bench, limit)
     - ss_cold_high
     - ff_hot_low
     - ss_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - DAC and string (dac_transfer: gm step max 1.6%, VF code 0 1.84 to 1.88 V, code 63 2.68 to 2.72 V)
     - 1.39%, 1.866 V, 2.701 V
     - 1.20%, 1.853 V, 2.694 V
     - 1.39%, 1.876 V, 2.701 V
     - 1.15%, 1.842 V, 2.695 V
     - 1.54%, 1.843 V, 2.696 V
     - 1.19%, 1.874 V, 2.699 V
   * - VF buffer (fbuf_loop, min 50 deg)
     - 64.0 deg
     - 68.7 deg
     - 66.4 deg
     - no figure, VQM 1.791 V
     - no figure, VQM 1.789 V
     - 66.9 deg
   * - Q buffer (qbuf_loop, min 50 deg)
     - 22.9 deg
     - 22.1 deg
     - 21.3 deg
     - no figure, VQM 1.791 V
     - no figure, VQM 1.789 V
     - 21.8 deg
   * - current generator (igen_loop, min 50 deg)
     - -3.3 deg
     - 2.1 deg
     - 0.8 deg
     - no figure, VQM 1.791 V
     - no figure, VQM 1.789 V
     - 2.2 deg
   * - master core (core_start, 150 to 800 mVpp)
     - 524 to 638 mVpp
     - no figure, unsettled at VF 2.70 V
     - no figure, unsettled at VF 1.86 V
     - 552 to 658 mVpp
     - 523 to 606 mVpp
     - no figure, unsettled at VF 2.70 V
   * - slave ladder and segments (segments: ratio 1.15 to 1.21, tracking within 1%, shape max 0.05 dB)
     - 1.178, +0.30%, 0.005 dB
     - 1.163, +0.51%, 0.008 dB
     - 1.178, +0.34%, 0.009 dB
     - 1.162, +0.47%, 0.004 dB
     - 1.166, +0.54%, 0.007 dB
     - 1.176, +0.27%, 0.010 dB

The DAC, the VF buffer where it runs, and the segments hold their limits
at every crossing. In that run the lowest VF at code 0 (1.842 V at ff_cold)
was 2 mV inside its limit, and the largest gm step (1.54% at ss_bcs) 0.06%
inside.

The three loop benches stopped at ff_cold and ss_bcs because VQM lay under
1.8 V at code 0. The cause was the string DAC's bottom leg (note 1.32).
After its change, dac_transfer was run again at the six crossings and the
three loop benches at ff_cold and ss_bcs. VF at code 0 is now 1.8560 to
1.8610 V at the crossings, with gm steps of at most 1.459%, and the loop
benches give the figures of note 1.32, VQM sitting 4 to 6 mV above the
floor. The other cells of the table are from the first run.

The Q buffer and regulator margins miss their rows at every crossing, as at
the three corners, because their loops close through the current generator
(section 7). They stay with the Q loop on the pending list.

core_start gives no figure at the three 100 C crossings, because the master
restarts late after the kick and is not settled by the end of the record
(note 1.33). The core is drawn and was not changed here.

10.1 Crossings with the proportional path
-----------------------------------------

make crossings was run again on the circuit with the proportional path
(commit 9c6462f, extracted core) for dac_transfer, fbuf_loop, segments and
core_start (make crossings CROSSING_BENCHES="dac_transfer fbuf_loop
segments"). The Q buffer's and the regulator's running-master benches
were left out at the crossings: at the three corners they give no margin
at code 0 (note 1.47), and the six crossings would have cost about 7,000
CPU seconds more. Their rows stay pending with the crossings.

.. list-table::
   :header-rows: 1

   * - Block (bench, limit)
     - ss_cold_high
     - ff_hot_low
     - ss_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - DAC and string (dac_transfer: gm step max 1.6%, VF code 0 1.84 to 1.88 V, code 63 2.68 to 2.72 V)
     - 1.41%, 1.861 V, 2.701 V
     - 1.20%, 1.856 V, 2.694 V
     - 1.42%, 1.861 V, 2.700 V
     - 1.13%, 1.858 V, 2.696 V
     - 1.46%, 1.859 V, 2.697 V
     - 1.21%, 1.859 V, 2.698 V
   * - VF buffer (fbuf_loop, min 50 deg)
     - 61.1 deg
     - 67.8 deg
     - 64.7 deg
     - 65.9 deg
     - 64.6 deg
     - 65.6 deg
   * - master core (core_start, 150 to 800 mVpp)
     - 531.0 to 648.7 mVpp
     - 588.3 to 756.2 mVpp
     - 561.8 to 664.8 mVpp
     - 564.2 to 699.9 mVpp
     - 530.7 to 668.2 mVpp
     - 591.9 to 710.5 mVpp
   * - core_start settling
     - 348 to 503 ns
     - 358 to 660 ns
     - 481 to 881 ns
     - 110 to 138 ns
     - 341 to 371 ns
     - 435 to 769 ns
   * - slave ladder and segments (segments: ratio 1.15 to 1.21, tracking within 1%, shape max 0.05 dB)
     - 1.178, +0.58%, 0.004 dB
     - 1.163, +0.80%, 0.009 dB
     - 1.179, +0.63%, 0.010 dB
     - 1.163, +0.77%, 0.005 dB
     - 1.166, +0.85%, 0.004 dB
     - 1.176, +0.55%, 0.011 dB

Every figure of these four benches holds its limit at every crossing.
core_start now settles at the three 100 C crossings that gave no figure
before (note 1.33), and fbuf_loop reads at ff_cold and ss_bcs, where VQM
at code 0 sits at 1.8167 and 1.8256 V. The master's own start takes up to
881 ns at ss_hot, which no row of the core judges. The segments' tracking
rose from 0.27 to 0.54% to 0.55 to 0.85%, inside the 1% row; the CPU times
were 11 to 239 s for dac_transfer, 298 to 362 s for fbuf_loop and 385 to
486 s for core_start, with three runs at a time beside other work.

11. Planted faults
==================

Each planted fault is a patch under tests/faults/ that signoff applies to a
copy of the project, and each must turn a passing row into a failing one.
The table gives the slip, the row that catches it and the figures from the
runs made while they were written.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Clean
     - With the slip
   * - layout_mirror_drain (frost_core)
     - one mirror output device of the current generator drawn with its
       drain on rsup
     - LVS of frost_core
     - match
     - no match
   * - fault_circuit_model
     - L2 node capacitors XC2P and XC2N drawn 17.32 um square (453 fF)
       in place of 20.38 um (626 fF)
     - model_cutoff_agreement (model bench)
     - 0.22 to 0.25%
     - 8.8 to 9.3% at tt, slow and fast
   * - fault_circuit
     - F buffer divider drawn at six times its resistance (90 um units),
       with the trim lengthened so that VF holds
     - fbuf_phase_margin (fbuf_loop)
     - 64.3 to 66.7 deg
     - 37.7 to 41.3 deg at tt, slow and fast
   * - fault_logic
     - bit trial compares count <= threshold in place of count < threshold
     - logic_bench failures
     - 0 of 965
     - 28

The figures with the slips come from the model bench and fbuf_loop run on
patched copies at the three corners and, for the logic slip, from the
faults check of signoff. Whether the faults check catches every fault in a
whole run is shown by the sign-off run of section 9.

The F buffer has no Miller capacitor and no zero resistor, so its margin
is set by the output pole and the divider. Its margin against the
divider's resistance at tt, at codes 0 and 63, shows how close that slip
lies to the row.

.. list-table::
   :header-rows: 1

   * - Divider resistance
     - Phase margin, codes 0 and 63
   * - as drawn
     - 65.7, 69.8 deg
   * - 3 times
     - 55.5, 59.5 deg
   * - 4 times
     - 49.9, 53.9 deg
   * - 6 times
     - 38.7, 42.8 deg
   * - 10 times
     - 19.6, 24.0 deg

A first patch at ten times the resistance gave no figure rather than a
catch. VF rang from 1.52 to 2.09 V after the kick at slow, VQM averaged
1.795 V over the last 50 ns of the kicked transient, under the bench's
1.8 V floor, and the bench exited with an error, which signoff does not
count as a catch. Eight times lost the figure at slow too, so the patch
uses six. The bench reads VQM from a 250 ns transient that is still
settling, and slow at code 0 leaves only 18 mV over the floor.

12. Model
=========

The model bench characterises frost_gm at VF = 2.2 V and at its own
lossless point, with the segments in, and runs the transistor ladder
(frost_ladder with the extracted core's load cell, the 250 fF ADC loads
and 50 ohm a side) at the same supplies. The table gives the block
figures and the agreement from model bench runs at tt, slow and fast made
while the bench was written, on the circuits that the sign-off run of
section 9 uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - cutoff, model and transistors (MHz)
     - 197.95, 197.46
     - 162.42, 162.07
     - 213.26, 212.72
   * - cutoff error (%)
     - 0.248
     - 0.216
     - 0.253
   * - noise 1 to 200 MHz, model and transistors (uVrms)
     - 240.6, 239.5
     - 236.6, 235.3
     - 270.1, 268.9
   * - dynamic range (dB)
     - 59.61
     - 60.29
     - 56.75
   * - VQ at the lossless point (V)
     - 2.1465
     - 2.1476
     - 2.1589
   * - cell gm (mS), DC gain (dB)
     - 1.0006, 102.9
     - 0.8815, 106.0
     - 0.9994, 99.0
   * - excess phase at the cutoff (deg)
     - 0.737
     - 0.656
     - 0.833
   * - cell input, output and reverse capacitance (fF)
     - 28.6, 80.8, 3.36
     - 27.5, 78.3, 3.20
     - 29.8, 83.7, 3.58

The model's HD3 was checked once against transients of the transistor
ladder alone near 99 mV of output (-60.60 against -60.72 dBc at tt,
-61.75 against -61.81 at slow, -56.88 against -57.02 at fast) and its IM3
at tt (-63.90 against -63.93 dBc). These transients are not part of any
bench. The model leaves out common-mode effects, even-order and fifth-order
products and mismatch. A model bench run takes about 9 CPU seconds.
