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
   start-up, en        integrator, slew     mirror, pass,       ├── rail_ring ──clk_ro──┐
   shifted to vbat,    boost, start-up,     vctr clamp,         │   39 lv stages,       │
   vpin-good gate      vdd clamp            100 pF              │   shift to vpin       │
                          ▲     ▲                               │                       ▼
                          x   half                              │            rail_phase (vpin)
                          │     │                               │          phi1/phi2, sel/selb
                        rail_fcomp ◄──────── vdd ───────────────┘                       │
                        R_REF, C_S array, select switches, vdd/2 divider, C_X ◄─────────┘
                          ▲ code[5:0]
```

## Results

The figures below come from `signoff run signoff/dolmen_rail.toml` as CI runs it, on the schematic
netlists (no layout is drawn yet), at the three corners of the specification: tt (1.8 V, 27 C),
slow_cold (ss, 1.5 V, 0 C, res and cap wcs) and fast_hot (ff, 3.3 V, 70 C, res and cap bcs).

| row | bench | limit | tt | slow_cold | fast_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| bias_startup | startup | at most 50 us | 1.52 us | 5.45 us | 0.83 us | met, schematic |
| integrator_pm | integ | at least 45 deg | 90.4 deg | 90.5 deg | 90.2 deg | met, schematic |
| lock_tt | loop | -4 to 4 % | not measured | | | open |
| lock | loop | -4 to 4 % | not measured | not measured | not measured | open |
| line_regulation | line | at most 1 %/V | not measured | not measured | not measured | open |
| load_regulation | load | at most 3 % | not measured | not measured | not measured | open |
| wake_time | wake | at most 100 us | not measured | not measured | not measured | open |
| phase_margin | stability | at least 45 deg | not measured | not measured | not measured | open |
| quiescent | quiescent | at most 4 uA | not measured | | | open |
| trim, model, logic and flow rows | | | not built | | | open |

The first-cut loop does not lock yet. After enable the start-up hold releases vctr about 13 us
later, and the slew boost then drives V_DD past the lock voltage towards the vdd clamp. The ring then
runs at tens of MHz and every whole-loop run stops at its 6-minute limit without a figure. The cause
and the planned fix (the pass-current ramp of the design review's finding R1) are in
`doc/design_review.rst` (findings P3 and P4). Every open row stands in `signoff/pending`.

Block figures printed by the same run (integ bench): input offset -0.96, 3.42 and 0.21 mV, battery
current at rest 0.25, 0.25 and 0.26 uA, and vctr slew with the boost 0.091, 0.084 and 0.104 V/us at
tt, slow_cold and fast_hot. `make pass-dc` (rail_pass alone at slow_cold, recorded in
`doc/runs/pass_dc.slow_cold.txt`) gives N g_mt of 171 uS at 0.3 uA and 295 uS at 100 uA of pass
current, a worst saturation margin of 0.18 V (the gm cell at 100 uA) and a pass current limit of
189 uA.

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
| `make phase` | non-overlap gap, selects and the off state of rail_phase at 1 and 30 MHz, kept in `doc/runs/` |
| `make ring` | ring frequency, swing and current from 0.25 to 1.1 V at the three corners, kept in `doc/runs/` |

CI runs `.ci/run`, which installs what the project uses and then runs `make check`.
