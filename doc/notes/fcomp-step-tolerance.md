# rail_fcomp: step between adjacent codes at the project's tolerance

The trim-step bench measures the balance at each of the 64 codes with the method of the fcomp bench,
the held current of inner integrated on 1 pF, and takes the steps between neighbours. At the
project's reltol of 1e-4 the per-code balance at tt moved by up to 0.04 % between a 5 ns and a 1 ns
largest step, and by as much between a charge window of 2.25 to 4.25 us and one of 6.25 to 8.25 us,
without a trend in the code. A step is the difference of two such figures, so each step moved by up
to 0.08 points. The largest step came out at 1.481, 1.478 and 1.468 % in the three runs, and it sat
on code 2 in one and on code 1 in another.

The error is that of the integration itself. The charge node climbs to about 0.2 V over a run, and
the step control allows an error in proportion to it, while a step of the balance is a difference of
about 1 % between two such charges.

At reltol 1e-5 the balance of each code agreed within 0.01 % between 5 and 2 ns steps at tt, but
the largest step still read 1.468 and 1.479 %, an error as large as the spread of 0.009 points that
20 mismatch samples at tt later gave. The bench now sets reltol to 1e-6 for its own runs. Between 5 and 2 ns steps the balance of each code then agrees
within 0.0011 % and each step within 0.002 points at tt and fast_hot, and the largest step reads
1.4775 and 1.4786 % at tt.

## Operating point

At the tighter tolerance the operating point of 51 of the 64 codes at slow_cold failed gmin and
source stepping and fell back to a transient operating point, which took half the run's 64 CPU
seconds. With both phases low the two buses float on the leakage of their switches. The charge node
had no dc path either, and the operating point held it through its initial condition, sometimes
near 1 V. The result did not depend on that, since only differences of the charge enter.

Phi2 now stays high from the operating point to 0.1 us, so that bus A sits at ground and bus B at
inner when the operating point is found. The mirror into the charge node starts at the first time
point, and 1 TOhm gives the node a dc path, which takes 2 ppm of the charge over a run.

With both changes and the charge window moved to 1.25 to 3.25 us, where it agrees with the later
window within 0.002 %, a run costs 37, 41 and 32 CPU seconds at tt, slow_cold and fast_hot
(`signoff sim signoff/rail_fcomp.toml fcomp --corner CORNER -j 1` on the schematic, 2026-12-23).
