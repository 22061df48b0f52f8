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
     - cutoff yes at tt, slow and fast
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
