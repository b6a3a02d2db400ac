# dolmen-rail

dolmen-rail is a delay-locked supply regulator on IHP SG13G2 for the always-on subthreshold logic
domain of a power-management chip. It sets the domain's V_DD to the lowest voltage at which a replica
ring of the domain's own gates runs at 1 MHz. The ring clocks a switched capacitor C_S, whose
resistance 1/(f_RO C_S) forms a divider with the reference resistor R_REF (2 MOhm). Both arms hang
from V_DD, so the divider's tap sits at V_DD/2 exactly when f_RO = 1/(C_S R_REF). An integrator
compares the tap with V_DD/2 and drives an hv PMOS pass device from the battery through a gm cell
and a current mirror. A 6-bit code trims C_S.

```
 vbat ──┬─────────────────┬──────────────────────────┐
        │                 │                          │
   rail_bias ──bias──► rail_integ ──vctr──► rail_pass ──► vdd ──┬── load domain
   beta multiplier,    two-stage Miller     gm cell, 1:100      │
   start-up, en        integrator, C_b      mirror, pass,       ├── rail_ring ──clk_ro──┐
   shifted to vbat,    from vdd, pre-bias,  vctr clamp,         │   39 lv stages, start │
   vpin-good gate      boost, vdd clamp     100 pF              │   gate, shift to vpin │
                          ▲     ▲     ▲                         │                       ▼
                          x   half   held ◄─────────────────────┤            rail_phase (vpin)
                          │     │                               │       phi1/phi2, sel/selb, tie
                        rail_fcomp ◄──────── vdd ───────────────┘                       │
                        R_REF, C_S on a bus per half, x filter, tie, vdd/2 divider ◄────┘
                          ▲ code[5:0]
```

The integrator's Miller capacitor C_c sits between its two stages, and a second capacitor C_b
runs from vdd to the first stage's output. C_b closes a fast loop around the pass stage, so every
current that the first stage delivers sets the slope of V_DD, and the loop through the ring is first
order. The first stage is a degenerated pair of about 0.15 uS that saturates at 40 nA.

While en is low the bias is off, vctr is held at 0, the ring stops at its NAND and tie joins the
comparator to half, so no false error is kept through a power-down. When en_bat rises, vctr is held
at 0 for about 5.5 us while rail_bias's start-up kick settles, and a replica of the gm cell then
pre-biases vctr to just under the gm cell's standing point until about 8.5 us. A boost of 120 nA then
moves vctr through C_c while the ring's start gate still holds the ring off (held high), which carries
the pass current to a heavy load before the ring can report, and the loop closes the rest. A minimum
load of 1 uA keeps the pass mirror's pole fast with no load, and a collapse of V_DD with en high
starts the pre-bias again.

## Layout

The core of rail_fcomp is drawn by `layout/rail_fcomp.py`, a gdstk script that places the kit's own
devices (written one PCell at a time by `layout/devices.py`) and draws their wiring. The C_S units
stand in a 12 by 12 common-centroid grid inside a ring of dummies, with the two halves in alternate
columns, the resistors of R_REF and the vdd/2 divider as strips to the left, and the switches in a
row beneath them. The cell measures 19,470 um2 and passes the kit's KLayout DRC and LVS in
`signoff run signoff/rail_fcomp.toml`; doc/design_review.rst records its matching choices and
`doc/rail_fcomp_layout.png` shows it.

![rail_fcomp layout](doc/rail_fcomp_layout.png)

The drawn array is not yet fit for the loop. Each bit pays 18 to 27 fF of wiring for its column
drop, its channel bus and its switch lane, whatever its weight, so on the extracted cell code 25
balances at 0.582 MHz at tt and the trim steps from -6.3 % to +6.4 %
(doc/notes/fcomp-layout-extracted-steps.md). The loop benches therefore still simulate the
schematic of rail_fcomp, with its wire estimates, and trim_step stands in `signoff/pending`.

## Results

The tables below are written by `tools/results.py` from the clean-clone CI run of 2026-12-23 on
commit 5a42799 (`.ci/run` with an empty HOME; the commits after it change only documents and
`signoff/pending`, and `.ci/run` on a clean clone of 52d2c5e gave the same verdict in 46.9 minutes). Every row is judged on the
schematic, with no layout extracted. The run took 50.7 minutes on 8 cores, 43 of them in the spec
check and 7 in the planted R_REF fault, which lock_tt caught; two make targets shared the cores for
its first 15 minutes, so its cpu_s figures read higher than those of an unshared run (line at
fast_hot took 1105 CPU s in the run of commit 13ffd2a, 1544 here). The verdict was SIGNOFF OPEN for
both configurations: every row of the loop is met at tt, slow_cold and fast_hot, and what fails
stands in `signoff/pending`. Figures with a slash are at 0 / 100 uA.

Not met, and listed in `signoff/pending`: whole-loop runs take more than 6 CPU minutes and CI more
than 30 minutes; the wake overshoots by 57 % at fast_hot with no load (peak 0.447 V, under the 1.1 V
goal) and takes 79.6 us at slow_cold with 100 uA, against the architecture's 10 % and 70 us; a load
step of 0 to 100 uA in 1 us takes V_DD to 0 V, and the brown-out kick brings it back
(doc/runs/load-step.tt.txt). The integ bench's pre-bias leaves vctr 181 mV under the standing point
at fast_hot (41 mV at tt); the wake there still settles in 27 and 51 us. `doc/loop_settling.png`
is the loop bench at tt from `make sim` on 2026-12-23, and doc/runs/README.md lists the make
targets' records.

<!-- results of dolmen_rail: written by tools/results.py from a signoff run; do not edit by hand -->

| row | figure | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| trim_error | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| trim_error_mismatch | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| line_regulation | line.f_line_pct_per_v | at most 1 %/V | 0.03577 | 0.03127 | 0.1097 | pass, schematic |
| load_regulation | load.f_shift_pct | at most 3 % | 0.01889 | 0.1671 | 0.0096 | pass, schematic |
| wake_time | wake.t_settle_us | at most 100 us | 14.44 / 62.01 | 34.98 / 79.59 | 26.87 / 51.05 | pass, schematic |
| phase_margin | stability.pm_deg | at least 45 deg | 67.97 / 82.97 | 67.38 / 87.13 | 71.71 / 81.09 | pass, schematic |
| quiescent | quiescent.iq_ua | at most 4 uA | 2.607 |  |  | pass, schematic |
| model_agreement | trim.vdd_model_error_mv | at most 10 mV |  |  |  | fail |
| lock_tt | loop.f_error_pct | at least -4 and at most 4 % | -1.086 |  |  | pass, schematic |
| lock | loop.lock_error_pct | at least -4 and at most 4 % | -1.127 | -1.507 | -0.03818 | pass, schematic |
| integrator_pm | integ.pm_deg | at least 45 deg | 89.29 | 90.71 | 87.2 | pass, schematic |
| bias_startup | startup.t_bias_us | at most 50 us | 1.525 | 5.451 | 0.8316 | pass, schematic |
| cal_bench | calbench.failures | at most 0 |  |  |  | fail |
| cal_reset | calreset.unknown_outputs | at most 0 |  |  |  | fail |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns |  |  |  | fail |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns |  |  |  | fail |
| flow_violations | flow.violations | at most 0 |  |  |  | fail |
| quiescent_stretch | quiescent.iq_ua | at most 2 uA | 2.607 |  |  | not run, schematic, stretch |
| drift | drift.f_drift_ppm_per_c | at most 500 ppm/C |  |  |  | not run, stretch |

| bench | figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| integ | offset_mv | -0.08271 | -0.006545 | -0.1144 |
| integ | i1_30mv_na | 4.479 | 3.623 | 5.761 |
| integ | i1_150mv_na | 21.65 | 17.77 | 26.78 |
| integ | gm1_ns | 149.4 | 120.9 | 192.1 |
| integ | boost_na | 126.4 | 125 | 126.4 |
| integ | prebias_error_mv | -40.78 | -38.69 | -180.8 |
| integ | iq_ua | 1.277 | 1.264 | 1.301 |
| integ | cpu_s | 24.4 | 30.8 | 23 |
| line | f_low_mhz | 0.9894 | 0.8119 | 1.218 |
| line | f_high_mhz | 0.9888 | 0.8114 | 1.216 |
| line | vdd_low | 0.3931 | 0.4839 | 0.2845 |
| line | vdd_high | 0.393 | 0.4839 | 0.2844 |
| line | cpu_s | 1076 | 971.3 | 1544 |
| load | f_0_mhz | 0.9893 | 0.8118 | 1.216 |
| load | f_100_mhz | 0.9891 | 0.8105 | 1.216 |
| load | vdd_0 | 0.3931 | 0.484 | 0.2844 |
| load | vdd_100 | 0.3931 | 0.4839 | 0.2844 |
| load | cpu_s | 1192 | 966.1 | 1506 |
| loop | f_ro_mhz | 0.9891 | 0.8117 | 1.216 |
| loop | f_target_mhz | 1 | 0.8241 | 1.216 |
| loop | lock_error_pct | -1.127 | -1.507 | -0.03818 |
| loop | vdd_lock | 0.393 | 0.4839 | 0.2842 |
| loop | x_ripple_mv | 26.05 | 29.05 | 22.03 |
| loop | cpu_s | 546.4 | 471.2 | 698.2 |
| quiescent | iq_ua | 2.607 |  |  |
| quiescent | ibat_ua | 2.392 |  |  |
| quiescent | ipin_ua | 0.2152 |  |  |
| quiescent | cpu_s | 473.1 |  |  |
| stability | fc_khz | 26.8 / 13.52 | 24.72 / 13.15 | 28.95 / 14.73 |
| stability | pm_deg | 67.97 / 82.97 | 67.38 / 87.13 | 71.71 / 81.09 |
| stability | cpu_s | 844.9 / 1072 | 756.9 / 888.9 | 1036 / 1131 |
| startup | t_bias_us | 1.525 | 5.451 | 0.8316 |
| startup | cpu_s | 5.4 | 5.9 | 5.7 |
| wake | t_settle_us | 14.44 / 62.01 | 34.98 / 79.59 | 26.87 / 51.05 |
| wake | vdd_final | 0.3931 / 0.3928 | 0.4839 / 0.4806 | 0.2844 / 0.2844 |
| wake | vdd_peak_v | 0.3938 / 0.3929 | 0.5005 / 0.4819 | 0.447 / 0.2844 |
| wake | overshoot_pct | 0.2016 / 0.03338 | 3.411 / 0.2805 | 57.18 / 0.009636 |
| wake | cpu_s | 611.4 / 401.4 | 412.7 / 150.1 | 679.6 / 402.7 |

Sum of cpu_s over every run: 17927 s.

<!-- end of results of dolmen_rail -->

The comparator's own configuration, signoff/rail_fcomp.toml, judges the drawn rail_fcomp alone.

<!-- results of rail_fcomp: written by tools/results.py from a signoff run; do not edit by hand -->
<!-- end of results of rail_fcomp -->

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the
packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

| command | what it does |
| --- | --- |
| `make sim` | runs the whole loop at typical and writes `doc/loop_settling.png` |
| `make check` | runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make tables` | remakes the gm/ID table from ngspice sweeps of the kit's devices |
| `make pass-dc` | DC sweep of rail_pass at slow_cold with each device's saturation margin, kept in `doc/runs/` |
| `make phase` | non-overlap gap, selects, tie, the off state and the cost of rail_phase at 1 and 30 MHz, kept in `doc/runs/` |
| `make ring` | ring frequency, swing and current from 0.25 to 1.1 V at the three corners, kept in `doc/runs/` |
| `make fcomp` | balance frequency at codes 0, 25, 31, 32 and 63, ripple and pole at x, and tie, at the three corners |
| `make brownout`, `make toggle`, `make relock`, `make load-step` | whole-loop cases at tt beyond the specification's rows, each printing its peak V_DD |
| `make supply-order` | fast_hot with vpin lost at lock, then with the battery before vpin |
| `make layout` | builds `build/layout/rail_fcomp.gds` from the kit's PCells and `layout/rail_fcomp.py`; `make check` runs it first |
| `make layout-plot` | redraws `doc/rail_fcomp_layout.png` from that GDS |
| `make mismatch` | 20 fixed-seed samples of the comparator and integrator benches and 5 of the whole loop at tt, kept in `doc/runs/` |
| `make crossings` | every block bench at the six crossings of the specification's ranges in `benches/targets.toml`, two corners at a time, kept in `doc/runs/` |
| `python3 tools/results.py build/signoff/dolmen_rail README.md` | rewrites the results tables above from a signoff run; with `build/signoff/rail_fcomp`, the comparator's |

CI runs `.ci/run`, which installs what the project uses and then runs `make check`.
