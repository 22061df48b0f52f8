=============================
FROST plan review: findings
=============================

1. Scope
========

The plan was reviewed before any design work, from the specification and
the plan alone, by working concrete cases through it. Each finding below has
the case that failed, its severity, the fix now in the design, and the run
that covers it. The last column says whether that run passes at the time of
writing, from the schematic runs named in the README and the design notes.

2. Findings
===========

The table lists the ten findings in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - 1
     - Q supply on all four load inverters: the lossless point moves 0.09 to
       0.13 V for a 1% Inv3/Inv4 width error, and with channel-length
       modulation dominating a higher VQ can lower Q, so the amplitude loop
       runs the wrong way.
     - fatal
     - Only Inv3 and Inv6 run from VQ. Inv4 and Inv5 run from VF, which fixes
       the sign of dG/dVQ (about 9 mV per 1% of width error).
     - vco_start at codes 0 and 63, vco_starts_mismatch
     - tt yes, corners and mismatch open
   * - 2
     - Replica at VF while the lossless point moves: a 50 mV shift kills the
       VCO or drives it past 800 mVpp, and only about 3 of 64 codes keep the
       amplitude in range at typical.
     - fatal
     - The replica is held at a copy of VQM (the Q buffer's output) by a
       regulated sense, with a damping resistor on the VQM capacitor.
     - vco_start at every corner, q_supply_settles, vco_starts_mismatch
     - tt yes, corners and mismatch open
   * - 3
     - No start-up in a noiseless transient: growth takes 145 ns to 4 us, the
       first count reads 0 and bit 5 is kept (+6.7% at typical).
     - fatal
     - The search asserts kick for two cycles after enable. Kick unbalances
       one master integrator through a small kit MOS and sets VQM.
     - vco_start_time at every corner, from a plain operating point
     - tt and fast yes, slow open
   * - 4
     - Replica current sensed by a diode PMOS: the replica supply sits at
       VDDA - Vsg (2.1 V against 2.5 V needed at slow), and an NMOS sense
       lifts the sources by 0.8 V.
     - fatal
     - Regulated sense: amplifier, PMOS pass device, four equal PMOS devices
       into VQM, each with 0.25 V or more at VDDA = 3.0 V.
     - igen_phase_margin, vco_start at slow and fast
     - tt yes, corners open
   * - 5
     - No edges read as too slow: a dead VCO counts 0, every bit is kept and
       the search ends at 111111 with done asserted.
     - serious
     - A count below 32 sets error, both edges are counted and the counters
       are cleared from the clk domain.
     - logic_bench dead and late VCO cases, calibrate
     - yes
   * - 6
     - ss at 100 C needs VF of 2.75 to 2.95 V, above the 2.70 V top, so the
       code rails at 111111 with fc near 170 to 194 MHz.
     - serious
     - One switched MIM segment of about 15% in every integrating capacitor,
       chosen by a coarse trial before the 6-bit search.
     - cutoff_slow_hot and the crossing runs
     - no, the segment is not built yet
   * - 7
     - Mirror accuracy against the amplitude share: at 100 mV single-ended
       amplitude the amplitude term is 2.7% of the Q current, while DIBL and
       channel-length modulation move a plain mirror by 2 to 12%.
     - serious
     - Long, drain-matched mirror devices, a 1% current budget and an
       amplitude target near 600 mVpp.
     - vco_start at slow and fast, vco_starts_mismatch
     - tt yes, corners and mismatch open
   * - 8
     - The cutoff budget root-summed fixed errors, which add to 4.0 to 5.2%.
     - serious
     - Both edges counted, target offset by half a DAC step, master nodes
       padded, larger main inverters, fixed terms added linearly (4.8%).
     - cutoff at every corner, cutoff_mismatch
     - yes at tt, fast, slow at 100 C and the four samples; no at slow, 224.3 MHz (design notes 1.36)
   * - 9
     - Calibrate run time not measured: a forced 10 ps step makes the 3.9 us
       transient take 61 minutes.
     - serious
     - Run time measured with the first whole circuit and kept under 20
       minutes by an explicit maximum step and few saved nodes.
     - calibrate run time, recorded in the design notes
     - no, 20 to 31 CPU minutes on a shared machine
   * - 10
     - Held state not checked: the transient and held gains at 40 MHz were
       only printed, and a 0.1 V error in the held VQM moves that gain by only
       0.1 dB.
     - minor
     - calibrate exits non-zero if the held VQM differs from its transient
       average by more than 1 mV or the 40 MHz gains by more than 0.3 dB.
     - calibrate at every corner
     - yes at tt, slow and fast

3. Review of the changed Q loop
===============================

The Q loop and the start-up were changed while building (design notes,
sections 1.4 and 1.5): the replica is split into two halves at +Vd and -Vd
from a string on VF, and the kick returns VQM to VF instead of lifting it.
The changed plan was reviewed again in the same way, from the specification
and the changed plan alone. The table lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - 11
     - A regulator offset of -3 mV, a Q buffer offset of -2 mV and the
       mirror 1% low take 14.3 uA of a 16.7 uA amplitude term, so the VCO
       falls to 0.18 Vpp or stops. The limits referred to the replica supply
       are about -5 mV (150 mVpp) and +10 mV (800 mVpp).
     - fatal
     - The regulator now senses VQM itself, which takes the Q buffer's offset
       out of the loop. An offset budget of 3 mV at 3 sigma, a mirror within
       0.3% and a longer mismatch sweep are not done yet.
     - vco_starts_mismatch
     - open
   * - 12
     - An upward step of VF by 16 LSB (+0.229 V, code 32 to 48) leaves VQM
       0.2 V below the lossless point. The amplitude decays with a 3 ns time
       constant and the VCO is dead for the window, so the count reads below
       32 and error is set. A standalone run at tt showed the VCO dead for
       400 ns after such a step.
     - fatal
     - The VQM capacitor's damping resistor returns to VF, and the search
       asserts kick for one cycle at the start of every later trial, which
       returns VQM to VF.
     - calibrate at every corner, logic_bench kick count
     - yes at tt, slow and fast
   * - 13
     - No bench runs the VQM and amplitude loop through code steps, so
       findings 11 and 12 pass the short benches unseen.
     - serious
     - A vco_step bench with code steps 32 to 48, 48 to 56 and the largest
       upward step at the slow, hot and fast corners.
     - not built
     - open
   * - 14
     - The amplitude is 5.66 Vd differential, 0.40 to 0.59 Vpp with Vd in
       proportion to VF under a square law, not the 0.5 to 0.9 Vpp first
       stated. At 800 mVpp the amplitude term of the cutoff budget is 1.07%
       and the total 5.27%.
     - serious
     - State the amplitude from the vco_start runs, and hold the budget term
       at the amplitude that the offset budget allows.
     - vco_starts, cutoff
     - open
   * - 15
     - The common-mode nodes add a Q inverter each on VQ and four main
       inverters and a string on VF, about 0.76 mA that the loop benches and
       the power budget leave out.
     - minor
     - Add these loads to qbuf_loop and fbuf_loop.
     - qbuf_phase_margin, fbuf_phase_margin
     - open

4. Review of the first circuit
==============================

The first whole circuit was read as a design review: its netlists, benches,
measurement code and pending list, with the sign-off run on a clean clone.
The table lists the findings and the repair of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R1
     - The held deck forces VQM with a bench source and then compared VQM
       with that same value, so the 1 mV check could not fail.
     - serious
     - The VQM comparison is gone. calibrate compares the held .ac gain with
       the transient gain at 40 MHz and at a 20 mVpp guard tone at 180 MHz,
       within 0.3 dB, and exits non-zero on a miss.
     - calibrate at every corner, test_held_response_shift_is_caught_at_either_tone
     - yes, the held and transient gains agree within 0.16 dB at every corner (schematic core)
   * - R2
     - A calibration that ends with error set passed every row, because no
       row read the flag and the bench exited 0.
     - serious
     - calibrate prints its figures, then exits non-zero when error is set,
       so every row it feeds fails.
     - calibrate at every corner and sample
     - yes, mismatch sample 2 ends with error set and fails its row
   * - R3
     - settle_time returned 0 when nothing lay outside its band, so a VCO
       that never started passed vco_start_time and q_supply_settles.
     - serious
     - settle_time fails when the record never leaves the band after the
       start or ends outside it, and checks its record like the other
       measures. vco_start fails when the amplitude never reaches its window.
     - test_settle_time_fails_for_a_dead_vco and three more tests, vco_start
     - yes, the dead and unsettled cases fail; the start rows stay open
   * - R4
     - fbuf_loop drove a copy of the VF load without the VQM capacitor, its
       damping resistor, the current generator and the kick switch, and
       qbuf_loop carried an old Inv3 width.
     - serious
     - frost_top has the sense pins fsense, qsense and rsense, tied in every
       bench by benches/hookup.sp. One command bench (benches/loop.py) breaks
       each loop at its pin of the real frost_top.
     - fbuf_loop, qbuf_loop, igen_loop at every corner
     - method yes; Q buffer and regulator margins open (design notes, section 7)
   * - R5
     - calibrate ran at reltol 1e-3 on the evidence of a 4 mV difference over
       300 ns, three times the harmonic budget at -38 dBc.
     - serious
     - Every calibrate figure is recorded at the chosen settings and at
       reltol 1e-4 (design notes, section 2).
     - calibrate at tt, both settings
     - yes, no figure moves by a tenth of its margin
   * - R6
     - One of four fixed-seed draws ended at 250 MHz with error clear, its
       master reading slow at every trial.
     - fatal
     - The offset budget of finding C1, a mismatch sweep of the master over
       20 seeds, and a railed search that sets error (finding C3).
     - cutoff_mismatch, vco_starts_mismatch, make mismatch-sweep
     - no, sample 2 ends with error set; the 20-seed sweep (design notes, section 8) settles at code 63 in 5 draws and dies in 8
   * - R7
     - The two-injection combination and the crossover search sat in
       .control scripts with no known-answer, swapped-sign or failed-measure
       test.
     - minor
     - The arithmetic is in model/measure.py, with a loaded loop of known
       gain, a two-pole loop of known margin, a swapped sign that reads
       unstable and garbled input that fails.
     - tests/test_measure.py
     - yes

5. Review of the changed plan
=============================

One reviewer, given only the specification and the changed plan (range
bit, new sequence, Q loop as built, budget, held-state guard), worked cases
through it by hand. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - C1
     - The balance is A^2 = 2 Vd^2 - 4 Vov delta, so the master stops at
       delta = Vd^2 / (2 Vov), 3.4 mV at code 63 with Vd = 65 mV, and a
       mirror 1% low alone leaves 85 mVpp.
     - fatal
     - Vd of 96 mV is set from vb, the replica is two copies of Inv3 with a 1:2 mirror, the regulator pair is 32 um by 4 um, and the budget gives 3 sigma of 7.1 mV. A forced offset of +7.5 mV stops the master and -7.5 mV gives 999 mVpp, so the window is about +/-3.7 mV and the budget does not fit it yet.
     - vco_start with the offset forced both ways, vco_starts_mismatch, make mismatch-sweep
     - no, open
   * - C2
     - At the DC operating point the master does not oscillate, the mirror's
       surplus drives VQM to about 3.4 V and rails the regulator, so the loop
       benches linearised a state that never occurs.
     - serious
     - Each loop bench runs a kicked transient first, holds VQM's DC at its
       average through a 1 MH bench inductor, fails unless VQM and VQ lie in
       1.8 to 2.7 V, and only then breaks the loop.
     - fbuf_loop, qbuf_loop, igen_loop
     - method yes; Q buffer and regulator margins open
   * - C3
     - A master at 202 MHz at code 111111 keeps the segment in on the coarse
       trial, reads slow at 63 on the later trial after a kick, and sets a
       rail error 1.2% from the target.
     - serious
     - The segment stays in only with the coarse count at the threshold plus
       3, and a top rail is flagged only with the segment out.
     - logic_bench, barely-reaching case
     - yes
   * - C4
     - Both edges counted behind one gate give even counts only (1.56%), the
       amplitude term at 800 mVpp is 1.07% and the largest DAC step 1.3%, so
       the budget reached about 6%.
     - serious
     - One gate per edge, a DAC string graded to at most 1.6% a step, the
       mean amplitude shift taken out of the target. Budget 4.4%.
     - cutoff, cutoff_mismatch, logic_bench
     - yes, cutoff within 2.2% at every corner (schematic core)
   * - C5
     - VQ follows the forced VQM and the 40 MHz gain moves only 0.13 dB per 1%
       of integrator loss, while the 200 mVpp tone's compression can trip
       the guard falsely.
     - minor
     - A 20 mVpp tone at 180 MHz is compared as well (finding R1).
     - calibrate
     - yes, the held and transient gains agree within 0.16 dB at every corner (schematic core)
   * - C6
     - The lossless point sits 36 to 57 mV below VF, so VQ reaches 1.743 V at
       code 0.
     - minor
     - The DAC starts at 1.86 V.
     - fbuf_loop and qbuf_loop range check at code 0, vco_start
     - yes, VF 1.858 V and VQM 1.816 V at code 0, tt
   * - C7
     - An asynchronous enable adds a cycle, so 95 cycles reach 3.80 us.
     - minor
     - A 4-cycle coarse window, 91 cycles and 3.64 us at worst.
     - logic_bench asynchronous enable case, calibration_time
     - yes, done 3.63 us after enable

6. Cases from a second reading of the plan
==========================================

Three more cases were raised by reading the plan and the specification,
with nothing simulated. Each was given the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - S1
     - A slow part needs code 44. Trial 48 steps VF from 2.26 to 2.49 V while
       VQM still suits 2.26 V, the oscillation decays, and a VQM charged only
       by the Vd surplus takes about 50 ns to follow. A window that loses
       edges reads too slow and the cutoff ends about 6% high.
     - serious
     - Every trial opens with a kick, which returns VQM to VF while VF
       settles (two cycles, one since design notes 1.34). vco_step shows VQM
       and the frequency settled before the window.
     - vco_step at tt, slow and fast, cutoff at slow
     - no, the master stops after the kicks at slow and the cutoff ends 12% high (224.3 MHz); VQM settles in 57 to 403 ns and the frequency in 59 to 229 ns, against 120 ns
   * - S2
     - At typical the Q inverters' mean current rises only 6% at 600 mVpp, so
       the amplitude rests on an offset of about 13 mV, near 2 sigma of the
       replica's mismatch. Four fixed samples will probably pass.
     - serious
     - The offset budget of finding C1, a forced offset both ways, and a 20
       seed sweep of the master.
     - vco_start forced-offset runs, make mismatch-sweep
     - no, open with finding C1; the master ends dead at code 63 in 8 of 20 sweep draws
   * - S3
     - At power-up VQM and VQ are 0 V and the replica carries no current, a
       state the benches never saw because they started from an operating
       point where VQM sat near VDDA.
     - serious
     - vco_start and calibrate ramp VDDA from 0 V before the kick, and the
       kick must bring VQM from 0 V to about VF at every corner.
     - vco_start and calibrate at every corner
     - benches yes; the kick leaves VQM 120 to 165 mV from VF at slow, and the start rows stay open

7. Review of the drawn circuit
==============================

The landed circuit (range bit, drawn core, model and datasheet) was read as
a design review, with the sign-off run of commit 799a5c6 on a clean clone.
The table gives each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - D1
     - The cutoff row, met by the first circuit, stood in the pending list
       after the slow corner ended at 224.3 MHz, so CI no longer failed on it.
     - serious
     - The proportional path of D3, so that the master survives the trial
       kicks, and bit windows that open 160 ns after the step, past the
       slow corner's dip (design notes 1.49).
     - calibrate at every corner and sample
     - yes: slow ends at code 52 and 201.16 MHz, every corner and sample at 199.19 to 201.81 MHz (sign-off run of 0a3c598, extracted core); the row left signoff/pending. Slow mismatch samples on the merged netlist still end at code 63 in 2 of 4 (S1)
   * - D2
     - slave_q_supply_low was made a stretch row because VQM sat near 1.8 V
       at code 0.
     - serious
     - The row is binding again. The Q inverters' width excess stays at 12%,
       which starts the master at fast code 63 with 53 mV of excess and keeps
       the resting VQM at 1.81 V or more at code 0 (design notes 4.3).
     - vco_start vq_min_v at every corner
     - no: binding, missed at 1.685, 1.644 and 1.749 V (tt, slow, fast, sign-off run of 0a3c598); in signoff/pending
   * - D3
     - The amplitude loop had no designed damping: the master left each kick
       near its rail and stopped for 50 to 100 ns.
     - fatal
     - A proportional path with its own pair into 2.5 kohm and 5 pF, sized
       on the envelope model (model/envelope.py, tests/test_envelope.py,
       design notes 4.3).
     - make envelope-coefficients, calibrate at slow, vco_step
     - partly: trial kicks settle in 28 to 110 ns (schematic, section 4.3) and the model gives 0.63 to 0.99; code 63 at tt and slow reads 0.63 to 0.67 and the start still stops the master (note 1.40)
   * - D4
     - The regulator's and the Q buffer's margins were measured with a 1 mH
       bench inductor standing in for the master's envelope.
     - serious
     - Multi-tone injection in a transient on the running master, at rdrive
       and rgate (voltage and current) and at qsense, codes 0 and 63 in one
       transient; the stand-in is gone.
     - igen_loop, qbuf_loop, tests/test_measure.py
     - bench yes, figures no: no margin at code 0, code 63 as in design notes section 7 (note 1.47)
   * - D5
     - CI's CPU time depends on the machine, 11,957 to 19,858 CPU seconds for
       one commit.
     - serious
     - Each bench prints cpu_s; calibrate runs trapezoidal at reltol 3e-3
       with a 100 ps largest step (150 ps moved the search by one code),
       the running-master loop benches at 150 ps, and segments at reltol
       3e-3 with a 1.0 us record, shown against gear at reltol 1e-4 and
       50 ps (design notes section 2.3).
     - the CI run and the side-by-side reference run (README)
     - no: cpu_s printed for every bench run; the clean-clone run of 0a3c598 took 24,728 CPU seconds against 22,019 for 799a5c6 run on the same machine, 12% more; merging the core's parallel fingers cuts calibrate by about 40% but draws a failing mismatch sample (design notes 9 and 9.1)
   * - D6
     - The master's spur reached the output at -46 dBc through the drawn
       core's wiring.
     - serious
     - The master's nodes drawn in one piece on each master cell, the slave
       cell's nets between vss tracks, VF decoupling at the master, and the
       spur row at -60 dBc.
     - calibrate spur_dbc at every corner
     - yes: -73.9 to -89.1 dBc over tt, slow, fast, slow at 100 C and the four samples (sign-off run of 0a3c598, extracted core)
   * - D7
     - THD was read before the output settled (-46.4 against -53.4 dBc 50 ns
       later).
     - minor
     - calibrate reads two successive windows and fails unless they agree
       within 1 dB.
     - calibrate thd_dbc, tests/test_measure.py
     - yes: -56.35 and -56.04 dBc at tt, -56.90 and -57.60 dBc at tt and 100 C (run of 7e66adb at tt, extracted core); in the sign-off run of 0a3c598 the first window opens 200 ns after done (note 1.49) and the two agree within 0.01 to 0.27 dB at every corner and sample, THD -54.7 to -58.6 dBc
   * - D8
     - At code 63 a die whose replica offset exceeds the window stops the
       master and sets error (tt sample 3).
     - serious
     - Vd 105 mV, Q buffer offset halved (design notes 4.2).
     - calibrate samples, cutoff_forced_offset
     - yes (sign-off run of 7e2542f)

8. Review of the changed Q loop
===============================

One reviewer, given the specification, the changed plan and the design
notes of the drawn circuit, worked cases through the amplitude loop by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - Q1
     - A proportional path from the first pair into the pass gates puts its
       pole on the crossover and clips after a kick.
     - serious
     - Its own pair (0.56 mS) into a resistor in series with an integrating
       capacitor. The pole with the gates sits at 26 to 30 MHz, and the
       model carries the pole and the clip.
     - tests/test_envelope.py (pole on the crossover loses damping),
       make envelope-coefficients
     - yes: tests pass; pole 26 to 30 MHz
   * - Q2
     - No width excess both starts the master at fast code 63 and keeps the
       kick small.
     - serious
     - The excess is chosen for the start at fast: 12% gives 53 mV at fast
       code 63, and the loop recovers from near the rail after each trial
       kick.
     - vco_start at fast, calibrate waveform at slow
     - yes at fast code 63: 738.5 mVpp settled (run of c501dc0, extracted core); the start rows stay open
   * - Q3
     - The damping ratio scales with the amplitude, so low draws ring.
     - serious
     - The model is evaluated at 400 mVpp as well as at rest, and the
       mismatch sweep prints damping and settling per draw.
     - make envelope-coefficients, make mismatch-sweep
     - no: 0.37 to 0.40 at 400 mVpp on the model; sweep in design notes section 8
   * - Q4
     - Moving the reference off VQ breaks the loop's cancellation.
     - serious
     - The reference and holders stay on VQ. The model carries the path as
       k_q (0.14 to 0.17) with the Q buffer's lag, and k_q m = 0.4 stays
       under 1.
     - qbuf_loop on the running master, make envelope-coefficients
     - model yes (k_q m = 0.4); qbuf_loop at code 63 crosses three times (note 1.47)
   * - Q5
     - Transient loop benches of the whole circuit do not fit the CPU
       budget.
     - serious
     - Each loop bench holds the drawn core with its neighbours, starts
       once, runs both codes in one transient and injects in successive
       windows.
     - igen_loop and qbuf_loop cpu_s in the CI run
     - no: igen_loop and qbuf_loop take 1,664 and 1,456 CPU seconds over the three corners in the sign-off run of 0a3c598, inside a whole run 12% over the reference

9. Review of the changed search sequence
========================================

One reviewer, given only the specification and the plan with the later bit
windows of design note 1.49 (each window opens 160 ns after its step, 96
to 97 cycles and 3.88 us at worst), worked cases through the sequence by
hand. The cycle count was confirmed. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - S1
     - The dip after an upward step at slow ends at 160 ns on the nominal
       die, exactly when the window opens. A dip 10 ns longer costs 4 of
       128 edges, and a draw with less damping ends 2 codes high or more.
     - serious
     - Remove the dip with the amplitude loop's damping at code 63, slow,
       and keep 40 ns between the dip's end and the window.
     - calibrate at slow with mismatch samples (design note 1.49)
     - no: slow samples 2 and 3 end at code 63 (233.2 and 234.6 MHz), dips reaching 200 ns after the step; the loop's damping stays open (D3)
   * - S2
     - The loop is sized to settle within 200 ns, which lies 40 ns inside
       the new window.
     - serious
     - Size the loop to settle within 120 ns.
     - vco_step, make envelope-coefficients
     - no: open with D3
   * - S3
     - Rows written against the window's opening at 120 ns must not be
       moved to 160 ns.
     - serious
     - q_supply_follows_step and vco_follows_step keep 120 ns.
     - vco_step
     - yes: both rows keep 120 ns and stay in signoff/pending
   * - S4
     - The first bit trial steps from code 63 down to 32 with the
       segments just taken out, a step vco_step does not cover.
     - serious
     - Add that step to vco_step in both segment states.
     - vco_step steps 5 and 6 (design note 4.5)
     - no: the master keeps running through both steps at tt, slow and fast, but with the segments out its frequency drifts 1.5% from 300 ns after the step and does not settle within the trial (note 1.51)
   * - S5
     - A stop that ends before 160 ns is now unseen, and one that overlaps
       the window's start pushes the code high with error clear.
     - serious
     - Count the first and the last two cycles of each window apart and set
       error when they differ by more than 2 edges.
     - logic_bench stop cases, calibrate's vco_clk waveforms (design note 1.50)
     - yes: the search before the check missed three of the five stop cases; with it the logic bench passes and calibrate at tt, slow, slow at 100 C, fast and the four samples keeps its codes with error clear, every window's split within 1 edge
   * - S6
     - 3.88 us leaves 3% of the 4 us row, which a clock 3.1% slow uses up.
       The specification gives no clock tolerance.
     - minor
     - Assert done in the last read cycle (96 cycles at worst).
     - logic_bench (96 cycles, 3,833 ns), calibrate cal_time_us
     - yes at 25 MHz: 3.87 us in every calibrate run of the sign-off run of 0a3c598

10. Review of the window split check
====================================

One reviewer, given only the specification and the search section of the
plan with the split check of design note 1.50, worked cases through it by
hand. The cycle count, the window's opening at 160 ns, the target and
thresholds, the counters' range at 450 MHz and the split of a steady master
(within one edge for each edge) were confirmed. The table lists the
findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes
   * - R1
     - The 120 ns of the step rows is not in the specification, and the
       master misses it by up to 114 ns, so the rows hold the release.
     - serious
     - Read the settling at the window's opening instead.
     - not taken: q_supply_follows_step and vco_follows_step are the
       design's own rows, set at the window's first opening, and a row is
       never eased (S3)
     - no: both rows stay in signoff/pending
   * - R2
     - A dip at slow that ends 15 ns into the window costs 4 edges. With
       the quantisation against it the split reads -2, error stays clear
       and the code ends 2 LSB high.
     - serious
     - Settle 4 and window 7 cycles, with the target scaled to 112, so the
       window opens 40 ns clear of the dip.
     - not built; the dip itself is S1 and D3
     - no: calibrate's nominal dies show the slow dip over before the
       window (split within 1 edge), the merged netlist's slow samples do
       not (note 1.49)
   * - R3
     - After done the held code is one more step, and the master settles
       up to 151 ns later, past the 4 us row.
     - minor
     - Let the row read done with the held code applied.
     - calibrate cal_time_us reads done, and the THD and spur windows open
       200 ns after it
     - yes as the row reads it: 3.87 us
   * - R4
     - The plan does not say that the head and tail counts are cleared,
       and counts left from the last window would set error.
     - minor
     - Clear them with the window count, released on vco_clk.
     - built so: the head and tail counters share the window counters'
       clear; logic_bench checks the split of the first bit window at five
       frequencies
     - yes
   * - R5
     - A search that ends at 000000 with the segments out, or 111111 with
       them in, sets no error, so a range gap would hold the cutoff high.
     - minor
     - Set error at those two ends as well.
     - not built: the gap needs the range with the segments in to span
       less than 1.26 from code 1 to 63, and the master spans 1.45 from
       code 32 to 63 alone at tt and 1.54 at slow (vco_step steps 4 and 5)
     - yes by the measured range
