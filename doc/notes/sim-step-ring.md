# Ring frequency against the largest time step

With trapezoidal integration at reltol 2e-4, the 39-stage ring alone at V_DD = 0.39 V and tt ran at
0.860 MHz with a largest step of 20 ns, 0.926 MHz at 10 ns, 0.942 MHz at 5 ns and 0.947 MHz at 2 ns
(gear at reltol 1e-4 and 2 ns gave 0.944 MHz). Each stage edge takes several nanoseconds at this
supply, and the error control lets the step grow across an edge that starts late in a long step.

The loop benches run with a largest step of 10 ns, and with gear at reltol 2e-4 (see
sim-integration-method.md). Gear at reltol 1e-4 gave 0.927 MHz at that step, so the simulated ring is about 2 %
slow at its lock supply. In the loop the comparator sets the frequency, so this moves V_DD by about 1 mV and not the
lock figures. A 5 ns step would cost about 40 % more CPU time in every whole-loop run.
