Loop: the cycles run's operating point with the divider's input stage
=====================================================================

With the divider's input stage in the tree, the CI run on commit 539f3da failed the loop bench at
ss: ``loop_split: a REF edge after the release has no FB partner``. The cycles run had started with
VCTRL at 2.7 mV and both ring outputs at 1.529 V, not at its preset (0.8956 V) and kick
(1.1 and 0.9 V). Under the .ic clamps the stepped gmin ramp and the source ramp of 50 steps both
failed at ss, and the transient operating point that ngspice falls back to ignored the clamps. The
ring then ran with a 6 mV swing near 2 GHz, which the input stage still amplified enough to clock
the divider, so FB ran at about 83 MHz and its edges could not be paired with REF's.

Ramps of 200 steps reach the operating point with the clamps held. The deck's operating point alone
(the CI run's own cycles deck at ss, under its .spiceinit, stopped after one time step) gave VCTRL
0.0027 V with 50 steps and 0.8956 V with 200 steps. A first time step that ignores the clamps was
also tried with ``noopiter``, which did not help.

With the ramps of 200 steps (``signoff sim signoff/biequad.toml loop --corner ss,tt,ff -j 3`` on
52ef7b2's tree) the loop locks at all three corners, with model_error_pct 6.6 at ss, 5.5 at tt and
2.9 at ff, and 11.333, 11.114 and 11.864 mW. The cycles run at ss starts from VCTRL 0.8956 V and
counts every FB period right. The full CI run has not been repeated on this commit.

Dynamic stepping first, and a check of the start
------------------------------------------------

With the bias block's power-down switch on the ring core's source node (5b56a23), the loop bench at
ff failed again: both 200-step ramps failed, and the transient operating point stopped with
"timestep too small" (``signoff sim signoff/biequad.toml loop --corner ff`` on the tree of a2ffefa).
The switch is off in operation and moves no DC figure, so the ramps were only just converging before.
The deck's operating point alone, with the ring of 73d75ba and the bias block of 5b56a23 and under
the run's own .spiceinit, fails the 200-step ramps at ff and passes them at tt and ss, while
ngspice's dynamic gmin and source stepping (``gminsteps=1 srcsteps=1``) reach it at all three
corners in 20 to 32 s with VCTRL at its preset (0.7932, 0.7934 and 0.8691 V).

Since neither method holds at every corner as the blocks change, the bench now tries dynamic
stepping first and the 200-step ramps after it, if ngspice reports that it found no operating
point, and then fails the run if VCTRL's first sample is more than 1 mV from its preset, so that an
operating point that dropped the clamps can never pass unseen.

In the CI run on e7f1289 (fresh clone, empty HOME, eight cores) every operating point was found by
dynamic stepping, but the loop bench at tt and ff ran past its 25-minute time-out: the cycles run
alone took 1,016 s of CPU at ss, and the eight parallel runs of the sign-off stretch each one's wall
time past its CPU time (a loop bench at tt beside other runs had taken 24 minutes of wall time for
1,448 s of CPU on the tree of a2ffefa). The loop and fallback benches now have 40 minutes. Their CPU
time is not changed by this and is still the largest share of CI's; cutting the cycles run is open.
