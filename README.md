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
row beneath them. The cell measures 19,470 um2. It passes the kit's KLayout DRC deck and an LVS
match (Magic and netgen) in `signoff run signoff/rail_fcomp.toml`; doc/design_review.rst records its matching choices and
`doc/rail_fcomp_layout.png` shows it.

![rail_fcomp layout](doc/rail_fcomp_layout.png)

The drawn array is not yet fit for the loop. Each bit pays 18 to 27 fF of wiring for its column
drop, its channel bus and its switch lane, whatever its weight, so on the extracted cell code 25
balances at 0.582, 0.490 and 0.701 MHz at tt, slow_cold and fast_hot, and adjacent codes differ by
up to 6.4, 6.0 and 6.7 % in either direction, against 1.45 to 1.48 % on the schematic
(doc/notes/fcomp-layout-extracted-steps.md). With this cell in the loop, lock_tt fails at tt,
because the loop settles f_RO where the comparator balances. That follows from the balance, as the
loop has not been run with the present array. No code of the drawn array reaches 1 MHz at tt or
slow_cold either, since code 0 balances at 0.854 and 0.714 MHz, so trim_error fails on the parts as
built. These figures come from the clean-clone CI run of ed26f28 in the results below. The loop
benches therefore still simulate the schematic of rail_fcomp, with its wire estimates, and
trim_step, trim_error and the drawn cell stand in `signoff/pending`.

## Results

The tables below are written by `tools/results.py` from the clean-clone CI run of 2026-12-23 on
commit ed26f28 (`.ci/run` with an empty HOME, exit 0). The run took 60.2 minutes on 8 cores: 40.4
in the spec check of dolmen_rail, 6.1 in its planted R_REF fault, which lock_tt caught, and 13.2 in
rail_fcomp's trim_step on the extracted cell. The verdict was SIGNOFF OPEN for both configurations.
Every row of the loop is met at tt, slow_cold and fast_hot on the schematic of every block, and
what fails stands in `signoff/pending`. In rail_fcomp's configuration the drawn cell passes DRC and
LVS, its planted unit-to-bit fault fails LVS, and trim_step is missed on the extracted cell. Figures
with a slash are at 0 / 100 uA, and the netlist column says whether a bench ran on the schematic or
the extracted layout. The commits after ed26f28 change documents, `signoff/pending` and
`tools/results.py` with its test.

Not met, and listed in `signoff/pending`: whole-loop runs take more than 6 CPU minutes and CI more
than 30 minutes; the wake overshoots by 58 % at fast_hot with no load (peak 0.449 V, under the 1.1 V
goal) and takes 80.0 us at slow_cold with 100 uA, against the architecture's 10 % and 70 us; a load
step of 0 to 100 uA in 1 us takes V_DD to 0 V, and the brown-out kick brings it back
(doc/runs/load-step.tt.txt); the drawn comparator is not yet in the loop (see Layout). The integ
bench's pre-bias leaves vctr 181 mV under the standing point at fast_hot (41 mV at tt); the wake
there still settles in 27 and 51 us. `doc/loop_settling.png` is the loop bench at tt from `make sim`
on 2026-12-23, with rail_integ before the mirror change of commit cc75b0f, and doc/runs/README.md lists the make targets' records, among them the mismatch
samples and the block benches at six crossings of the specification's ranges.

<!-- results of dolmen_rail: written by tools/results.py from a signoff run; do not edit by hand -->

| row | figure | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| trim_error | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| trim_error_mismatch | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| line_regulation | line.f_line_pct_per_v | at most 1 %/V | 0.0401 | 0.03517 | 0.09795 | pass, schematic |
| load_regulation | load.f_shift_pct | at most 3 % | 0.0003329 | 0.07558 | 0.004107 | pass, schematic |
| wake_time | wake.t_settle_us | at most 100 us | 14.42 / 61.58 | 36.63 / 79.99 | 26.78 / 50.65 | pass, schematic |
| phase_margin | stability.pm_deg | at least 45 deg | 64.45 / 80.56 | 64.21 / 81.1 | 68.98 / 80.65 | pass, schematic |
| quiescent | quiescent.iq_ua | at most 4 uA | 2.607 |  |  | pass, schematic |
| model_agreement | trim.vdd_model_error_mv | at most 10 mV |  |  |  | fail |
| lock_tt | loop.f_error_pct | at least -4 and at most 4 % | -1.156 |  |  | pass, schematic |
| lock | loop.lock_error_pct | at least -4 and at most 4 % | -1.196 | -1.518 | -0.25 | pass, schematic |
| integrator_pm | integ.pm_deg | at least 45 deg | 88.94 | 90.41 | 86.79 | pass, schematic |
| bias_startup | startup.t_bias_us | at most 50 us | 1.525 | 5.451 | 0.8316 | pass, schematic |
| cal_bench | calbench.failures | at most 0 |  |  |  | fail |
| cal_reset | calreset.unknown_outputs | at most 0 |  |  |  | fail |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns |  |  |  | fail |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns |  |  |  | fail |
| flow_violations | flow.violations | at most 0 |  |  |  | fail |
| quiescent_stretch | quiescent.iq_ua | at most 2 uA | 2.607 |  |  | missed, schematic, stretch |
| drift | drift.f_drift_ppm_per_c | at most 500 ppm/C |  |  |  | not measured, stretch |

| bench | figure | tt | slow_cold | fast_hot | netlist |
| --- | --- | --- | --- | --- | --- |
| integ | offset_mv | -0.0142 | 0.01607 | 0.005901 | schematic |
| integ | i1_30mv_na | 4.482 | 3.625 | 5.764 | schematic |
| integ | i1_150mv_na | 21.67 | 17.78 | 26.79 | schematic |
| integ | gm1_ns | 149.5 | 121 | 192.2 | schematic |
| integ | boost_na | 126.4 | 125 | 126.4 | schematic |
| integ | prebias_error_mv | -40.8 | -38.24 | -180.9 | schematic |
| integ | iq_ua | 1.277 | 1.264 | 1.301 | schematic |
| integ | cpu_s | 32.7 | 41.6 | 26.7 | schematic |
| line | f_low_mhz | 0.9887 | 0.8117 | 1.215 | schematic |
| line | f_high_mhz | 0.988 | 0.8112 | 1.213 | schematic |
| line | vdd_low | 0.393 | 0.4839 | 0.2843 | schematic |
| line | vdd_high | 0.393 | 0.4839 | 0.2843 | schematic |
| line | cpu_s | 908.8 | 808.5 | 1389 | schematic |
| load | f_0_mhz | 0.9885 | 0.8116 | 1.213 | schematic |
| load | f_100_mhz | 0.9885 | 0.811 | 1.213 | schematic |
| load | vdd_0 | 0.393 | 0.4839 | 0.2843 | schematic |
| load | vdd_100 | 0.393 | 0.4839 | 0.2843 | schematic |
| load | cpu_s | 993.2 | 793.3 | 1307 | schematic |
| loop | f_ro_mhz | 0.9884 | 0.8116 | 1.213 | schematic |
| loop | f_target_mhz | 1 | 0.8241 | 1.216 | schematic |
| loop | lock_error_pct | -1.196 | -1.518 | -0.25 | schematic |
| loop | vdd_lock | 0.3929 | 0.4839 | 0.2841 | schematic |
| loop | x_ripple_mv | 26.06 | 29.07 | 22.11 | schematic |
| loop | cpu_s | 555.8 | 462 | 728.5 | schematic |
| quiescent | iq_ua | 2.607 |  |  | schematic |
| quiescent | ibat_ua | 2.392 |  |  | schematic |
| quiescent | ipin_ua | 0.2151 |  |  | schematic |
| quiescent | cpu_s | 506 |  |  | schematic |
| stability | fc_khz | 26.53 / 13.37 | 24.15 / 12.77 | 28.69 / 14.9 | schematic |
| stability | pm_deg | 64.45 / 80.56 | 64.21 / 81.1 | 68.98 / 80.65 | schematic |
| stability | cpu_s | 818.8 / 1079 | 723.9 / 903.2 | 1028 / 1162 | schematic |
| startup | t_bias_us | 1.525 | 5.451 | 0.8316 | schematic |
| startup | cpu_s | 5.7 | 6.8 | 6.2 | schematic |
| wake | t_settle_us | 14.42 / 61.58 | 36.63 / 79.99 | 26.78 / 50.65 | schematic |
| wake | vdd_final | 0.393 / 0.3928 | 0.4839 / 0.4808 | 0.2843 / 0.2843 | schematic |
| wake | vdd_peak_v | 0.3935 / 0.3929 | 0.5016 / 0.4822 | 0.4492 / 0.2843 | schematic |
| wake | overshoot_pct | 0.1285 / 0.02821 | 3.653 / 0.2791 | 58.01 / 0.00788 | schematic |
| wake | cpu_s | 466.9 / 290.5 | 392.8 / 160.9 | 630.7 / 380.5 | schematic |

Sum of cpu_s over every run: 16609 s.

<!-- end of results of dolmen_rail -->

The comparator's own configuration, signoff/rail_fcomp.toml, judges the drawn rail_fcomp alone.

<!-- results of rail_fcomp: written by tools/results.py from a signoff run; do not edit by hand -->

| row | figure | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| trim_step | fcomp.step_max_pct | at most 2 % | 6.371 | 6.028 | 6.715 | fail, extracted |

| bench | figure | tt | slow_cold | fast_hot | netlist |
| --- | --- | --- | --- | --- | --- |
| fcomp | fbal0_mhz | 0.8544 | 0.7139 | 1.037 | extracted |
| fcomp | fbal25_mhz | 0.5817 | 0.4901 | 0.7009 | extracted |
| fcomp | fbal63_mhz | 0.4305 | 0.363 | 0.5187 | extracted |
| fcomp | step_max_pct | 6.371 | 6.028 | 6.715 | extracted |
| fcomp | step_min_pct | -6.303 | -5.832 | -6.825 | extracted |
| fcomp | cpu_s | 787.6 | 788.3 | 766.9 | extracted |

Sum of cpu_s over every run: 2343 s.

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
