# Records of the make targets

Each file here is the printed output of one make target, written by `tee` and not edited, except
crossings-integ.txt, the printed output of the command named in its row. Each row names the commit
that made the record; a bench change that a run carried is named beside it. The records made before
commit cc75b0f ran the rail_integ of that time, whose first-stage mirror was 1 um by 4 um; the
other blocks are those of this tree, with rail_fcomp on its schematic.

| file | target | made on | result |
| --- | --- | --- | --- |
| pass_dc.slow_cold.txt | `make pass-dc` | 93e423f, the rail_pass of this tree | saturation margins of rail_pass |
| phase.txt | `make phase` | a5fb510, the rail_phase of this tree | gap, selects and cost of rail_phase |
| fcomp.txt | `make fcomp` | 3972ee7, the rail_fcomp of this tree | ripple, pole and lag at x |
| brownout.tt.txt | `make brownout` | 13ffd2a | V_DD shorted to 0 at lock relocks to 0.393 V, peak 0.393 V |
| toggle.tt.txt | `make toggle` | 13ffd2a | en low for 20 us at lock, then relock to 0.393 V, peak 0.396 V |
| relock.tt.txt | `make relock` | 13ffd2a | from V_DD at the clamp back to 0.393 V |
| load-step.tt.txt | `make load-step` | 13ffd2a | fails: V_DD falls to 0 V and the wake restarts (design review S1) |
| crossings.txt | `make crossings` | 5c13660 with the crossing corners, vlock and the integ bench of this tree, and rail_integ before its mirror of cc75b0f | every block bench at six crossings; the ring bench stops at a clk_ro edge at ff_cold_1v5 and ss_hot_1v5 and integ times out at ss_cold_3v3, the rest run |
| crossings-integ.txt | `signoff sim benches/targets.toml integ --corner C -j 1` at each crossing but ss_cold_3v3 | d30062f | the integ bench on the rail_integ of this tree: offset -0.07 to 0.04 mV, integrator_pm 87.0 to 89.2 deg |
| mismatch.txt | `make mismatch` | e10d4ec | 20 fixed seeds at tt of the comparator (schematic) and integrator benches and 5 of the whole loop: balance at code 25 0.091 % sigma, worst step 1.50 %, offset 0.96 mV sigma, locked f_RO at code 25 from -3.38 to 0.25 % off 1 MHz, 1.30 % sigma |
| ring.txt | `make ring` | 13ffd2a | f_RO from 0.25 to 1.1 V at the three corners |
| supply-order.fast_hot.txt | `make supply-order` | 13ffd2a with the supply-order bench of this tree | peak V_DD 0.286 V with vpin lost at lock, 0.451 V with the battery first |
