=============================
FROST plan review: findings
=============================

1. Scope
========

The plan was reviewed before any design work, from the specification and
the plan alone, by working concrete cases through it. Each finding below has
the case that failed, its severity, the fix now in the design, and the run
that covers it. The last column says whether that run passes at the time of
writing, from the schematic runs named in the README.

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
     - tt yes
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
     - see README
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
     - see README
   * - 9
     - Calibrate run time not measured: a forced 10 ps step makes the 3.9 us
       transient take 61 minutes.
     - serious
     - Run time measured with the first whole circuit and kept under 20
       minutes by an explicit maximum step and few saved nodes.
     - calibrate run time, recorded in the design notes
     - see design notes
   * - 10
     - Held state not checked: the transient and held gains at 40 MHz were
       only printed, and a 0.1 V error in the held VQM moves that gain by only
       0.1 dB.
     - minor
     - calibrate exits non-zero if the held VQM differs from its transient
       average by more than 1 mV or the 40 MHz gains by more than 0.3 dB.
     - calibrate at every corner
     - see README
