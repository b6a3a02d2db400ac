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

RESULTS_TABLE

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
| `make pass-dc` | DC sweep of rail_pass at slow_cold with each device's saturation margin |

CI runs `.ci/run`, which installs what the project uses and then runs `make check`.
