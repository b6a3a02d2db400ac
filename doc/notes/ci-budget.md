# CPU budget of the whole-loop benches

The loop's benches should take at most 6 CPU minutes a run and CI at most 30 minutes on 8 cores.
The clean-clone CI run of 2026-12-23 on commit 5a42799 took 50.7 minutes: 43 in the spec check and
7 in the planted R_REF fault, which runs the loop bench at tt again. In the unshared run of commit
13ffd2a the spec check's runs summed to about 12,400 CPU s; loop took 375 to 615 s, line and load
650 to 1105 s for their two settles, wake 125 to 520 s and stability 383 to 809 s a run.

Cost per time point. A run of 100 us at tt with no load held about 31,800 time points at about
14 ms each (scratch deck, 2026-12-23). The points follow the ring's edges: 39 stages switch twice
a period, 78 edges a microsecond at lock, and each takes three to four points. Runs with 100 uA
cost less only because the ring is held off for longer during their wake. A run at fast_hot with no
load costs the most, because its wake overshoots to 0.45 V, where the ring runs several times faster.

Earlier attempts, each recorded:
- rail_phase's gating moved into the comparator's switches, from 174 to 53 instances, which took
  about a quarter off every time point (phase-gating-cost.md).
- The stability figures come from one run per load with five tones at harmonics of one
  fundamental, in place of a settle for each tone (design review R9).
- Ideal supply ramps and gear at reltol 1e-4 stopped the runs that failed on time steps and were
  run again (sim-integration-method.md).

Shorter runs, analysed on the traces of the run of 5a42799. Ending the settled runs at 60 or 70 us
in place of 100 us would save about 30 % of loop, line, the first load settle, quiescent and the
no-load wake, some 2,700 CPU s or about 15 % of CI. The frequency over the last 15 periods then
differs from that ending at 100 us by at most 0.07 % at tt and fast_hot, but at slow_cold by +0.5 to
+0.6 % with an end at 60 us and -0.04 to -0.14 % at 70 us, since the loop there still rings at
those times. line_regulation and load_regulation are differences of 0.03 to 0.17 % between two
such runs, so they would read the residual settling more than the loop. CI would still take about
43 minutes. The runs keep their length.

What is left is the number of time points: fewer ring stages (the ring keeps 39 unless the shifter
and the input pair are shown down to the lower fast_hot lock, design review R20), a smaller wake
overshoot at fast_hot, or a faster 100 uA wake, which would let the stability run at that load end
before 240 us.

## With the drawn comparator

The clean-clone CI run of commit ed26f28 took 60.2 minutes. The spec check of dolmen_rail took
40.4 minutes and its planted fault 6.1, as before. rail_fcomp's configuration then ran its trim-step
bench on the extracted cell at the three corners in parallel, 767 to 788 CPU s each against 32 to 41 s
on the schematic. The bench runs at reltol 1e-6 over 64 codes, and the extracted netlist adds about
1200 wiring capacitors and their nets. The two configurations run one after the other, so those 13
minutes add to the total.
