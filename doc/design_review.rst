Design review
=============

The plan (architecture revision 2) was reviewed before design work by readers who had no part in it.
They worked concrete cases through the plan by hand and reported only faults that they could show.
Findings R1 to R11 came from that review and were fixed in the plan before any circuit was drawn.
Findings P1 onwards were met while the circuits were built and simulated, and cases S1 to S3
came from a second reading of the plan. The first transistor loop never locked. It was read netlist
by netlist, run in the CI configuration, costed per simulated microsecond and worked through a
behavioural model of the wake, which gave findings R12 to R15; a fresh reader of the revised plan
(architecture revision 3) gave R16 to R20, and the integrator's bench at four crossings of the
specification's ranges gave R21 and R22. They are in the second table. Each row names the bench or
run that covers it. A bench that is not built yet is marked as later work and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 10 35 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A weak-inversion first stage slews far too slowly for a wake.
     - With a proportional gain of 0.1 and a 7 kHz zero, vctr moves about 0.3 mV/us. A fixed start-up
       current either leaves the 100 uA wake stuck or drives V_DD past 1.1 V at fast_hot.
     - blocks wake_time; overstress
     - Adaptive-bias slew boost on vctr, idle at lock. Start-up as a current-limit ramp with the loop
       in control. vdd clamp near 0.95 V.
     - wake bench at 0 and 100 uA at every corner with its peak V_DD; slew figure of the integ bench
   * - R2
     - The pass stage's gain collapses at light load.
     - A gm cell feeding a mirror at 0.5 uA of pass current is in weak inversion, so N g_mt is about
       13 uS. Crossover falls to 3 to 4 kHz and the wake takes 126 to 170 us at tt, 0 uA.
     - blocks wake_time, phase_margin
     - The gm cell runs at a standing current near 3 n U_T / R_d that a matched source subtracts
       before the mirror.
     - stability and wake benches at 0 and 100 uA; ``make pass-dc``
   * - R3
     - The gm cell stack had no headroom at slow_cold.
     - ss, 0 C, 1.5 V, 100 uA: the stack needs 1.7 V and the pass current tops out near 70 uA.
     - blocks load_regulation at slow_cold
     - Degeneration drop under 0.3 V at full current, vctr clamp near 1.3 V.
     - load bench; ``make pass-dc`` prints each device's saturation margin at 0 and 100 uA
   * - R4
     - A 1 us load step empties C_L into the V_DD = 0 rest point.
     - The step draws 50 pC in its first microsecond while C_L holds 45 pC.
     - blocks load_regulation as first planned
     - The row is the static shift between settled runs at 0 and 100 uA. The start-up path acts
       whenever en is high and V_DD is below about 0.2 V.
     - load bench; brown-out run (``make brownout``, later work)
   * - R5
     - The model's search leaves the transistors' offset untrimmed.
     - 1 mV of integrator offset moves f_RO by 1.3 % at 0.30 V; a 100 um2 pair misses plus or minus
       4 % in one of five samples with a probability of 25 to 66 %.
     - blocks trim_error_mismatch
     - The model takes offset, divider ratio and ripple error from block runs at the same corner and
       sample. Input pair sized for under 1 mV sigma.
     - trim bench with five samples (later work); offset figure of the integ bench
   * - R6
     - The input pair rectifies the ripple at X.
     - With C_X at 1.33 pF each phi1 steps X by 27 % of V_X, and the averaged exponential locks f_RO
       5 % low at slow_cold.
     - blocks lock at slow_cold
     - C_S split into two halves switched in antiphase, C_X of 2.5 pF, degenerated input pair.
     - loop bench prints the X ripple at every corner; lock row
   * - R7
     - The search accepts a dead ring and sets code_valid.
     - vpin up and rst_n released with no battery: every count is 0 and code 0 is stored as valid.
     - breaks the trim in use
     - Search only with en high; abort on a count under 512, on en falling or on a stopped clock;
       11-bit saturating counter.
     - calibration bench (later work)
   * - R8
     - Losing vpin with the battery present drives V_DD to vbat.
     - fast_hot, en high, vpin falls to 0: the enable shifter holds high, X rises and the integrator
       rails, so V_DD reaches 3.3 V.
     - destructive overstress
     - en_bat gated by an hv vpin-good detector, shifter with a defined off state, vdd clamp that
       works without vpin.
     - ``make supply-order`` at fast_hot on 2026-12-23 (doc/runs/supply-order.fast_hot.txt): peak V_DD
       0.286 V with vpin lost at lock and 0.451 V with the battery first; startup bench
   * - R9
     - Whole-loop decks exceed the CPU budget.
     - Fourier gain at four tones from separate settles costs 40 CPU minutes a corner.
     - blocks phase_margin in CI
     - One run per load with tones at harmonics of one fundamental; every loop bench under 300 us of
       simulated time; CPU time printed by every bench. On the loop rebuilt around C_b a run still
       takes 125 to 1320 CPU s against the 6 CPU minutes, and CI more than 30 minutes; both stand in
       ``signoff/pending`` (sim_budget_run, sim_budget_ci).
     - ``cpu_s`` of every bench in the CI log
   * - R10
     - The trim range was off-centre.
     - fast_hot needed C_S of 1.25 times nominal against a top code of 1.31.
     - degrades margin
     - C_u about 5.4 fF and code 25 nominal, so the codes cover 0.71 to 1.44 of nominal.
     - model search at slow_cold and fast_hot (later work)
   * - R11
     - C_fix had no clock.
     - C_fix, netlisted from the port table, never switches and the loop locks near 3 MHz.
     - fails lock_tt
     - An ungated phase pair phi1_fix and phi2_fix.
     - lock_tt
   * - P1
     - One phase pair per code bit cannot both switch two antiphase halves and hold an unselected bit
       discharged, and gating 24 phase lines in logic doubled the device count of the loop.
     - With half A on (phi1_k to X, phi2_k to ground) and half B the reverse, an unselected bit with
       both phases low leaves both halves floating. Gated phases need 174 transistors in rail_phase,
       which made each whole-loop time point cost as much as the ring.
     - degrades trim accuracy; blocks the CPU budget
     - rail_phase gives one non-overlapping pair phi1/phi2 and a select pair sel_k/selb_k per bit. In
       rail_fcomp a select switch sits in series with each half's phase switch, and a hold switch on
       selb_k keeps an unselected half at ground. sel_k is low while en is low.
     - ``make phase`` (gap, selects, en low), recorded in doc/runs; lock_tt
   * - P2
     - C_fix of 68 units put the balance at tt near 0.94 MHz at code 25.
     - Switch junctions, the half-unit of bit 0 and the wiring at x add about 6 % to C_S.
     - fails lock_tt
     - C_fix is 62 units (31 a half).
     - lock_tt
   * - P3
     - The integrator's first stage needs tens of microseconds to come up after enable.
     - The input pair's well tied to its tail, and mirror diodes of 3 pF at 25 nA, keep both pair
       currents near zero for 10 to 60 us; both boost detectors then claim a large error and the
       boost-up leg drives vctr to 0.8 to 1 V.
     - blocks wake_time; causes the start-up overshoot
     - Wells to vbat. The hold and latch that followed were removed in the rebuild (R12, R21); the
       first stage now comes up during the pre-bias pulse.
     - loop bench; wake bench
   * - P4
     - The wake still overshoots towards the vdd clamp after the hold is released.
     - tt, 0 uA: the boost and start-up ramp move vctr at about 0.1 V/us; with a 2 us detector delay
       V_DD passes the lock voltage at about 0.4 V/us and the ring races, so no loop bench settles.
     - blocks lock_tt, lock, line, load, wake, phase_margin, quiescent
     - Superseded by R12, R16 and P6: no boost or detector acts on vctr; a pre-bias pulse and a
       slope-servo start-up on the integrating side of R_c replace them.
     - loop and wake benches
   * - P5
     - A whole-loop time point costs about 10 ms of CPU, three times the estimate of R9.
     - 39 ring stages and about 390 transistors of the PSP model give 330 time points per simulated
       microsecond at lock; a 300 us loop bench costs 15 CPU minutes a corner.
     - threatens the CI budget
     - Gating moved out of rail_phase (P1); the reference copy of the loop bench is the bare
       comparator clocked by the bench, not a second phase generator. Each loop bench run carries a
       time limit in the configuration.
     - ``cpu_s`` of every bench
   * - P6
     - A wake that reaches V_DD's 2 % band is not yet locked in frequency.
     - Near lock f_RO moves about 9 % for 1 % of V_DD. In the behavioural wake model the start-up
       stops with V_DD rising at its 10 mV/us limit, the integrator holds about 1 uA above the load,
       V_DD overshoots 15 to 30 mV, and f_RO is still 6 to 13 % off at 95 us.
     - blocks lock, line and load inside runs of about 100 us
     - The start-up becomes a two-sided slope servo whose drive falls to zero a few millivolts above
       balance, with a brake from the slope capacitor limited to the drive
       (doc/notes/loop-wake-tail.md).
     - loop, line, load and wake benches at every corner
   * - P7
     - Loop-gain tones in series with vctr sit below the solver's error.
     - At reltol 2e-4 on a 0.9 V node the error bound is about 0.2 mV, while tones small enough to
       keep x - half inside the start-up's threshold must be under 0.1 mV.
     - voids phase_margin
     - Tones of 1 mV at the harmonics of 15.625 kHz are injected in series at x, each signal is
       averaged over each clk_ro period, which removes the switching ripple, and fitted over the
       last 64 us with a quadratic drift.
     - stability bench at 0 and 100 uA at every corner; tests of tools/loopgain.py
   * - P8
     - The largest time step sets the simulated ring frequency.
     - The ring alone at 0.39 V and tt runs at 0.860 MHz with a 20 ns largest step and 0.947 MHz with
       2 ns.
     - skews V_DD at lock and every figure that depends on it
     - Loop benches run with a 10 ns largest step (2 % slow ring, about 1 mV of V_DD); the loop's
       frequency is set by the comparator (doc/notes/sim-step-ring.md).
     - every loop bench
   * - P9
     - The replica ring sits at its DC point and gives no clock while V_DD rises.
     - Every whole-loop run: with en high before V_DD rises, the 39 stages stay near V_DD/2 (0.11 to
       0.14 V at V_DD = 0.26 V, slow_cold); x stands at V_DD, the start-up drives V_DD past 0.6 V and
       the run stops at the ring's first edge, 29 to 41 us after enable.
     - blocks every loop row
     - The ring's NAND is held off until V_DD passes 0.23 V (tt), 0.33 V (slow_cold) or 0.13 V
       (fast_hot), so one clean edge starts the ring (doc/notes/ring-metastable-start.md). The loop
       still stops before lock, now where the slope servo limit-cycles.
     - every loop bench; listed in signoff/pending
   * - S1
     - A 0 to 100 uA load step collapses V_DD, and its release can pass 1.1 V.
     - tt, locked at 0.4 V with no load: 100 uA into 100 pF drops V_DD at 1 V/us while the slew boost
       adds about 20 uA/us.
     - loses the domain's state; overstress
     - Open: needs a fast path from vdd to the pass gate. ``make load-step`` at tt on the loop
       rebuilt around C_b (doc/runs/load-step.tt.txt): V_DD fell from 0.393 V to 0 V, the ring
       stopped from 80 to about 125 us, the brown-out kick restarted the wake, and at 165 to 180 us
       V_DD was 0.391 V with f_RO at 0.949 MHz; the peak stayed at 0.393 V. The release step and the
       slow_cold and fast_hot corners were not run.
     - listed in signoff/pending (load_step_run)
   * - S2
     - The loop can latch at the vdd clamp if the shifter or rail_phase cannot follow a fast ring.
     - At the clamp the ring runs at tens of MHz; a stalled clk_ro leaves x above half, so the
       integrator holds V_DD at the clamp.
     - latches the loop off its lock
     - The shifter follows the ring up to V_DD = 0.95 V (113 to 203 MHz) at every corner, and up to
       1.1 V at tt and fast_hot (219 and 274 MHz), and rail_phase keeps its gap at a 30 MHz clock. At
       ss and 0 C the shifter's output swings only 4 % at 1.1 V (``make ring`` at slow_cold, ``make
       crossings`` at ss_cold_3v3 and ss_rcbcs), above the vdd clamp; this stands open in
       ``signoff/pending``. ``make relock`` returns from the clamp to lock at tt.
     - ``make ring`` (ring bench at 0.25 to 1.1 V); phase bench; relock deck listed in signoff/pending
   * - S3
     - Ordinary power-up orders can leave the regulator untrimmed.
     - vpin first, rst_n released with en low, then en high; or en high with the battery late, so the
       search aborts and nothing restarts it.
     - leaves f_RO 17 to 25 % off at the resistor and capacitor corners
     - rail_cal must start a search whenever en is high and code_valid is low, retry after an abort,
       and reset the code to 25. The logic is not built yet; the rule stands in its pending row.
     - calibration bench (later work)

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 10 35 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R12
     - A boost switched by threshold detectors overshoots when it wakes the loop from vctr at 0.
     - tt, 0 uA: vctr held at 0 for 13 us, then driven at about 0.1 V/us towards the gm cell's
       standing point; the detectors see the ring at 1 MHz about 2 us late, when V_DD rises at
       0.4 V/us, and V_DD runs on towards the clamp.
     - blocks every loop row
     - vctr pre-biased at the standing point by a replica of the gm cell; the start-up acts on the
       integrating side of R_c only; no detector, latch or hold acts on vctr.
     - wake bench at 0 and 100 uA at every corner, with peak V_DD and overshoot; loop bench
   * - R13
     - The linear integral path cannot carry a wake into 100 uA.
     - The first stage gives about 1 nA into 13 pF, 0.08 mV/us, while vctr travels about 0.35 V
       between 0 and 100 uA; with the pre-bias alone the behavioural wake takes 90 to 170 us.
     - blocks wake_time at 100 uA
     - The start-up integrates on C_c while V_DD is low, so vctr has made its travel before the
       loop closes. The first stage's current may grow with a large error.
     - wake bench at 100 uA; the integ bench prints the first stage's current at 30 and 150 mV
   * - R14
     - A PI zero near 5.6 kHz leaves a slow pole longer than the wake budget.
     - R_c of 2.2 MOhm and C_c of 13 pF: the slow closed-loop pole decays with about 28 us, so the last
       2 % of a wake alone needs about 80 us at 0 uA.
     - blocks wake_time
     - Zero moved up with the crossover budgeted per corner (R18); see also P6.
     - wake bench; the stability bench prints the crossover
   * - R15
     - A whole-loop microsecond costs eight times the first estimate.
     - 390 PSP transistors at 14 ms a time point and about 450 points a microsecond, 6.4 CPU s/us at
       tt; the loop runs of a finished CI would exceed an hour on 8 cores.
     - blocks CI
     - Fewer PSP transistors in rail_phase (78 to 41) and rail_fcomp (52 to 29), runs of about
       100 us. Trapezoidal integration, which would halve the cost, stops at the ring's first edge
       (doc/notes/sim-integration-method.md), so the loop runs with gear at reltol 2e-4.
     - ``cpu_s`` of every bench; CI wall time in the README
   * - R16
     - A start-up through R_c hands its proportional share to a step that vanishes at release.
     - slow_cold, 100 uA: 0.13 V across R_c (38 uA of pass current) disappears when x nears half;
       V_DD then sits about 5.7 % low for about 80 us, and at 0 uA the same step overshoots 16 to 19 %.
     - blocks wake_time at 100 uA
     - The start-up enters the C_c side of R_c and is limited by the slope of V_DD, sensed by a small
       capacitor on vdd.
     - wake bench at 0 and 100 uA at every corner
   * - R17
     - X keeps V_DD through a power-down, so a wake with V_DD still up starts with a false error.
     - With the phases low, C_X charges to V_DD through R_REF while half stays at V_DD/2: 136 to
       246 mV of error at the next en; a behavioural loop then peaks 41 to 57 % over lock.
     - breaks wake_time for a quick re-enable
     - An lv switch ties x to half while en is low; during the pre-bias the first stage's output is
       held at rest and the start-up is off; the pre-bias acts again when V_DD falls below about
       0.2 V with en high.
     - ``make toggle`` and ``make brownout``, recorded in doc/runs
   * - R18
     - One controller cannot hold a 20 to 30 kHz crossover over the comparator gain's spread.
     - V_DD k_v/4 is 1.25 at fast_hot and 3.0 at slow_cold; with fast_hot at 20 kHz, slow_cold crosses
       near 48 kHz, where the zero, a 64 kHz averaging pole and half a ring period leave 36 degrees.
     - breaks phase_margin at slow_cold
     - Crossover budgeted per corner, averaging pole at 130 kHz or above (C_X near 1.2 pF), mirror
       poles well above the highest crossover.
     - stability bench at 0 and 100 uA at every corner, printing the crossover
   * - R19
     - The simulation budget does not close at the planned run lengths.
     - About 36 whole-loop runs at 5 CPU minutes use 180 of the 200 CPU minutes before any block bench.
     - CPU budget
     - As R15; settled runs of about 100 us with frequency from the last 15 clk_ro periods.
     - ``cpu_s`` of every bench; CI wall time in the README
   * - R20
     - A shorter ring puts the fast_hot lock under the shifter's and the input pair's floors.
     - 21 stages lock at 0.238 V at fast_hot, under the 0.25 V from which the shifter is shown, with
       half at 0.119 V under the pair's 0.12 V floor.
     - breaks the shifter and common-mode budgets
     - The ring keeps its 39 stages.
     - ``make ring`` at fast_hot
   * - R21
     - The integrator's ready latch deadlocks.
     - ff, 0 C, 1.5 V: the latch powers up with vctr held, the detectors cannot go idle, and vctr
       rests at 5 mV with 3.3 uA from the battery.
     - blocks every loop row at that crossing
     - The latch, the hold and the detectors are gone (R12).
     - integ bench at the crossings (``make crossings``)
   * - R22
     - The integrator's systematic offset moves with temperature.
     - -0.96 mV at tt, 3.42 mV at slow_cold, 0.21 mV at fast_hot, -6.84 mV at ss, 70 C, 1.5 V; about
       1400 ppm/C of drift after a trim at 27 C.
     - degrades trim_error; breaks the drift stretch row
     - Mirror ratios and branch currents set for a systematic offset under 1 mV. The rebuilt first
       stage gave -0.26 to 0.17 mV at the three corners and both 1.5 V crossings; with the slope
       servo added it is 0.06 mV at tt, 0.19 mV at slow_cold and 4.1 mV at fast_hot, where the
       start-up's output legs leak when the drive is off. The servo and its legs are gone (L1). On
       the integrator rebuilt around C_b, the integ bench gave -0.083, -0.007 and -0.114 mV at tt,
       slow_cold and fast_hot (signoff run of 2026-12-23 on commit 13ffd2a) and -0.100 mV at both
       1.5 V crossings (``make crossings``, doc/runs/crossings.txt).
     - offset printed by the integ bench at every corner and in ``make crossings``

Loop rebuilt around C_b
-----------------------

The slope servo of revision 3 never locked a whole loop. Its failure and the faults met while the
integrator was rebuilt around a capacitor from vdd to the Miller node are below. Each was found in
whole-loop wakes from enable at the three corners at 0 and 100 uA, or in the block benches named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 10 35 25

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A slope servo that moves vctr fast enough for a 100 uA wake cannot be stable.
     - Its time constant is C_L s / (G dvctr/dt), about 0.2 us for 15 mV/us and a 30 us wake into
       100 uA, against 1.5 us of sense-diode lag and 0.5 us of pass-mirror lag; tt, no load: V_DD ran
       from 0.24 to 0.42 V at 40 to 50 mV/us, passed lock before the first clk_ro edge and limit-cycled.
     - blocks every loop row
     - C_b from vdd to n1 closes a fast loop around the pass stage, so currents into n1 set the slope of
       V_DD and the loop through the ring is first order; a degenerated first stage and a boost into
       C_c replace the servo (doc/notes/integ-servo-lag.md).
     - loop, wake and stability benches at every corner
   * - L2
     - The vdd-low detector read 0.29 V as low at fast_hot.
     - With rail_bias's currents the sink made by a long, narrow device from a 1u/4u diode set the
       threshold above the fast_hot lock.
     - boost on at lock
     - Every detector device is a 1u/4u unit, the sink is a unit copy of half the tail.
     - integ bench (kick threshold at every corner)
   * - L3
     - A 100 uA wake sagged back through the boost's detector and kicked a brown-out pre-bias.
     - slow_cold, 100 uA: V_DD climbed to 0.19 V on the boost, sagged to 0.16 V when it stopped, and the
       falling edge restarted the pre-bias.
     - blocks wake_time at 100 uA
     - The kick has its own detector at about 0.05 V; the boost runs while the ring's start gate holds
       the ring off (0.13, 0.23 and 0.33 V at fast_hot, tt and slow_cold).
     - wake bench at 100 uA; ``make brownout``
   * - L4
     - The second stage lost half its source at high vctr with a 1.5 V battery.
     - slow_cold, 100 uA: an NMOS switch from the battery shut at vctr near 1 V, XM9 turned off and V_DD
       jumped from 0.08 to 0.45 V in 3 us.
     - blocks wake_time at slow_cold
     - The switch is a PMOS (doc/notes/integ-second-stage-switch.md).
     - wake bench at slow_cold, 100 uA
   * - L5
     - With C_b on n1 the pre-bias neither settled nor held against rail_bias's kick.
     - tt: the pre-bias ended with vctr 0.1 V short of the standing point; fast_hot: the kick drove vctr
       to 2.8 V and the pass device turned on as its source recovered.
     - blocks wake_time
     - vctr is held at 0 for 5.5 us after enable, then four more replica units settle it within about
       3 us, at 7/8 of the gm cell's density (doc/notes/integ-prebias-nested.md).
     - integ bench (prebias_error_mv); wake bench at every corner
   * - L6
     - A boost drawn from n1 crossed R_c and stepped vctr.
     - tt, no load: vctr stepped by about 100 mV each time the boost came on, and the start became a
       relay oscillation between 0.13 and 0.19 V.
     - blocks wake_time
     - The boost draws from m and sources into vctr, so its current crosses C_c alone.
     - wake bench at every corner
   * - L7
     - The loop through C_b rang with no load.
     - fast_hot, no load: the pass mirror's diode near 5 to 15 nA put its pole near 0.6 to 2 us, and
       V_DD rang at about 125 kHz for about 60 us.
     - degrades wake_time and phase_margin at 0 uA
     - A 1 uA minimum load from vdd, C_b of 1.8 pF and a first stage of 0.15 uS
       (doc/notes/integ-inner-loop-ringing.md). The first step after the pre-bias still overshoots to
       about 0.46 V at fast_hot with no load, because the boost runs until the start gate releases.
     - stability and wake benches at 0 uA
   * - L8
     - Gear stopped with a time step too small at the ring's level-shifter edges.
     - About one whole-loop run in three stopped between 30 and 100 us, reported at vbat or vpin.
     - voids every loop row
     - Wire estimates on the shifter, start gate and dummy outputs; ideal supply ramps; reltol 1e-4
       (doc/notes/sim-integration-method.md).
     - every loop bench
   * - L9
     - The stability bench fitted its tones over the 100 uA wake's tail.
     - Signoff run of 2026-12-23 on commit 13ffd2a: with 100 uA, |T| never fell through 1 at tt and
       fast_hot and rose and fell from tone to tone at slow_cold, while x - half was still 20 mV off
       balance when the window opened at 64 us.
     - voids phase_margin at 100 uA
     - Tones of 3 mV; the 100 uA run lasts 240 us, so its 96 us window opens at 144 us
       (doc/notes/stability-window-tail.md). ``signoff sim`` of the six runs on 2026-12-23: 68.0,
       67.4 and 71.7 deg with no load and 83.0, 87.1 and 81.1 deg with 100 uA at tt, slow_cold and
       fast_hot, with the crossover at 13 to 15 kHz with 100 uA.
     - stability bench
   * - L10
     - The integ bench's operating points failed at slow_cold.
     - Signoff run of 2026-12-23 on commit 13ffd2a: Newton, gmin and source stepping failed in a dc
       sweep at slow_cold, so integrator_pm had no value there.
     - voids integrator_pm
     - A guess for every node, the second copy unpowered at the operating point and one ramp sweep
       (doc/notes/integ-op-newton.md). ``signoff sim`` and ``make crossings`` on 2026-12-23: 87.2 to
       90.7 deg at the five corners.
     - integ bench; ``make crossings``
   * - L11
     - The supply-order bench held en high over an unpowered pin domain.
     - fast_hot, battery first: en at 1.32 V through 1 kOhm for 59 us with vpin at 0 V; the run
       stopped with a time step too small at en while vpin rose.
     - voids the battery-first case of R8
     - In that run en follows vpin (doc/notes/supply-order-en-unpowered.md).
     - ``make supply-order``
   * - L12
     - The wake overshoots at fast_hot with no load and is slow at slow_cold with 100 uA.
     - Signoff run of 2026-12-23 on commit 13ffd2a: peak V_DD 0.447 V against 0.284 V settled (57 %)
       at fast_hot with no load; 79.6 us to within 2 % at slow_cold with 100 uA.
     - misses the architecture's 10 % and 70 us budgets; wake_time and the 1.1 V goal are met
     - Open: the boost runs until the start gate releases (L7). Listed in ``signoff/pending``.
     - wake bench
   * - L13
     - The integrator's offset under mismatch was 2.7 times its target.
     - ``signoff sim benches/mismatch.toml integ --corner tt`` on commit 89736fb, 20 fixed seeds:
       offset sigma 2.67 mV, from -7.98 to 2.86 mV, against under 1 mV. Five loop samples at code 25
       locked from -6.1 % to 1.9 % off 1 MHz.
     - degrades trim_error_mismatch margin and the code range left for the corners
     - The first-stage mirror XM4 and XM6 at 2 um by 16 um; the 1 um by 4 um devices were worth
       3.7 mV sigma at the input (doc/notes/integ-offset-mismatch.md). The same seeds then gave
       0.96 mV sigma, and five loop samples locked with 1.30 % sigma (``make mismatch``, commit
       e10d4ec).
     - ``make mismatch``
   * - L14
     - The first drawn C_S array coupled its two halves through its column lines.
     - ``signoff run signoff/rail_fcomp.toml --only drc,lvs,pex`` on commit 36c487b: 2292 fF of
       wiring, 164 fF of it between busa and busb, from six to eight nets a column at the least
       metal3 pitch.
     - voids trim_step and the loop on the drawn cell
     - At most four nets a column with a vss line between the halves' lines, buses at 1 um pitch
       (doc/notes/fcomp-layout-wiring.md); busa to busb fell to 10.9 fF and the wiring to 1786 fF.
     - pex of ``signoff run signoff/rail_fcomp.toml``
   * - L15
     - On the extracted cell every bit pays its line, bus and switch lane once, whatever its weight.
     - ``signoff sim signoff/rail_fcomp.toml fcomp --corner tt`` on the extracted cell: code 25 at
       0.512 MHz and steps from -8.2 % to +5.1 % on the first plan; 0.582 MHz and -6.3 % to +6.4 %
       after the TopMetal1 runs of commit c6f8507. Bit 0 has 18 to 23 fF of wiring against its
       2.7 fF of MIM.
     - blocks trim_step; keeps the loop benches on the schematic
     - Open: the select and hold switches under the array at the foot of each bit's columns, then
       every net's MIM sized down by its extracted wiring, as the last units already are by their
       switches (doc/notes/fcomp-layout-extracted-steps.md). Listed in ``signoff/pending``.
     - trim_step on the extracted cell
   * - L16
     - The drawn array reaches 1 MHz only at fast_hot.
     - Extracted fcomp bench, CI run of ed26f28: code 0 at 0.854 MHz (tt), 0.714 MHz (slow_cold).
     - fails trim_error
     - Open: the L15 fix, listed in ``signoff/pending``.
     - fbal0_mhz, extracted

Layout of rail_fcomp
--------------------

The C_S array is a grid of 12 by 12 active units inside a full ring of dummy units, with both
plates of every dummy on vss and all bottom plates on one vss Metal5 sheet. Columns alternate
between the two halves, and half B is the mirror image of half A about the vertical axis, so the
antiphase halves are interleaved column by column and share one centroid. The fixed units and bits
5 and 4 of each half are placed symmetrically about the array's centre. Bits 0 to 2 sit at the foot
of the middle columns, nearest the channel, because their wiring matters far more than their
gradient: 20 fixed-seed samples of the schematic gave a 0.09 % sigma of the balance at code 25
(``make mismatch``). Vertically adjacent units of one net are joined on TopMetal1 and leave the
array through one via island a run.

The two arms of the vdd/2 divider are interdigitated in strips of one length (92.6 um), in a
pattern symmetric about its middle, so the ratio rides on identical strips; only the lower arm's two
short pieces stand apart at its end. R_REF's rppd is a plain serpentine beside the divider, with
its rhigh part in two strips, and the filter resistor sits apart. CI, CX and CH, the switches and
the line order inside each column are not matched. Every resistor is drawn as straight strips
joined by metal jumpers, which LVS merges into the schematic's series segments.
