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

## Results

The rebuilt loop locks. In scratch decks of the whole loop from enable, on the schematic with ideal
supply ramps and gear at reltol 1e-4, V_DD settled at 0.3931 V at tt, 0.484 V at slow_cold and
0.2844 V at fast_hot with no load, and at 0.3929, 0.4820 and 0.2844 V at 100 uA after 100 us. The
wake bench, run through `signoff sim` at slow_cold and tt with 100 uA, gave t_settle_us of 79.6 and
62.0, and the stability bench with 64 us of tones gave 66.8 deg at 27.6 kHz at tt and 73.6 deg at
27.6 kHz at fast_hot with no load. The integ bench at tt gives integrator_pm 89.3 deg, an offset of
-0.08 mV and a first stage of 149 nS. None of these comes from a whole signoff run: the loop rows stay
in `signoff/pending` until one confirms them, and `.ci/run` has not been run on this commit.

The tables below are still those of the clean-clone CI run of commit 49cdf2e (39 minutes on 8 cores),
before the integrator was rebuilt; `tools/results.py` rewrites them from the next run.

<!-- results: written by tools/results.py from a signoff run; do not edit by hand -->

| row | figure | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| trim_error | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| trim_error_mismatch | trim.f_error_pct | at least -4 and at most 4 % |  |  |  | fail |
| line_regulation | line.f_line_pct_per_v | at most 1 %/V |  |  |  | error |
| load_regulation | load.f_shift_pct | at most 3 % |  |  |  | error |
| wake_time | wake.t_settle_us | at most 100 us |  |  |  | error |
| phase_margin | stability.pm_deg | at least 45 deg |  |  |  | error |
| quiescent | quiescent.iq_ua | at most 4 uA |  |  |  | error |
| model_agreement | trim.vdd_model_error_mv | at most 10 mV |  |  |  | fail |
| lock_tt | loop.f_error_pct | at least -4 and at most 4 % |  |  |  | error |
| lock | loop.lock_error_pct | at least -4 and at most 4 % |  |  |  | error |
| integrator_pm | integ.pm_deg | at least 45 deg | 91.86 | 92.1 | 91.6 | pass, schematic |
| bias_startup | startup.t_bias_us | at most 50 us | 1.525 | 5.451 | 0.8316 | pass, schematic |
| cal_bench | calbench.failures | at most 0 |  |  |  | fail |
| cal_reset | calreset.unknown_outputs | at most 0 |  |  |  | fail |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns |  |  |  | fail |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns |  |  |  | fail |
| flow_violations | flow.violations | at most 0 |  |  |  | fail |
| quiescent_stretch | quiescent.iq_ua | at most 2 uA |  |  |  | not run, stretch |
| drift | drift.f_drift_ppm_per_c | at most 500 ppm/C |  |  |  | not run, stretch |

| bench | figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| integ | offset_mv | 0.06218 | 0.186 | 4.139 |
| integ | i1_30mv_na | 0.3573 | 0.2876 | 0.4665 |
| integ | i1_150mv_na | 1.711 | 1.4 | 2.127 |
| integ | kp_50k | 0.05052 | 0.05422 | 0.04269 |
| integ | fz_hz | 6284 | 4221 | 1.175e+04 |
| integ | iq_ua | 0.2802 | 0.1736 | 0.2962 |
| integ | cpu_s | 47.7 | 55.3 | 97.4 |
| startup | t_bias_us | 1.525 | 5.451 | 0.8316 |
| startup | cpu_s | 6.6 | 7 | 6.5 |

Sum of cpu_s over every run: 220 s.

<!-- end of results -->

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
| `make crossings` | the integ and startup benches at ff, 0 C, 1.5 V and at ss, 70 C, 1.5 V |
| `python3 tools/results.py build/signoff/dolmen_rail README.md` | rewrites the results tables above from a signoff run |

CI runs `.ci/run`, which installs what the project uses and then runs `make check`.
