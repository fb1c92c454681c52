Bias: ring core source node on the power-down edge
==================================================

The bias bench at ff_high_rc (ff, -40 C, 1.89 V, high R and C) never got past the power-down edge
once the ring core's PMOS devices were enlarged (bias-ring-mismatch.rst). Both operating points were
found, and the transient ran normally up to 20.044 us, where PD rises. From 20.0487 us on, the time
step stayed between 1e-17 and 2.5e-16 s and ngspice reported iterations without convergence. It
never reached the 5 minutes' end of the bench, and the 5 ns step limit made no difference.

Cause
-----

When PD rises, ``xroffn`` pulls rn to VSS within about 2 ns. The gate of ``xrn2`` (W = 160 um) is
rn, and its source is rsrc, the top of the n+ diffusion resistor ``xrr``. The falling gate pulls
rsrc down to -129 mV at ff_high_rc and to -132 mV at ff, and the resistor then brings it back
to VSS. At tt, read with a 0.1 ns step limit, it reaches -100.0 mV. The kit's resistor has a p-well junction diode at each end (``pw2nd_05v5``, sidewall
potential 0.2 V), so at -0.1 V the junction passes fc times its sidewall potential in forward bias.
There ngspice's diode model switches the sidewall charge to its forward-bias form, and that form
starts from the bottom junction's constant instead of the sidewall's. The charge therefore steps at
0.1 V forward. A level-3 diode with the kit's grading coefficients and potentials (mj 0.44, pb
0.729, mjsw 0.0009, php 0.2) and 9.2 fF of sidewall, ramped slowly across 0.1 V, shows a charge step
of 2.94 fC within 20 uV, against 2.9e-18 C of smooth change over the same 20 uV. The resistor's few microamps cannot carry that step within a time step
the truncation error allows, so the node creeps up to -0.1000 V and never crosses.

The node was found by saving every voltage of a run's deck (ngspice's own stop after 8000 points)
and reading which node stood still while the step collapsed. With the sidewall potential of the
resistor's diode raised to 0.4 V in a scratch copy of the kit's diode models, the same deck ran
through the edge. Gear integration and step limits of 1 and 20 ns stalled at the same point.

At ff (low R and C) rsrc crosses the step too, and the bench passed there only because the 5 ns
step limit happened to give a step history that got across. Without the limit 73d75ba did not
finish at ff within 90 s, while the block with the fix below runs there without it in 1.8 s. So the
stall of bias-ring-mismatch-bench-step.rst was very likely the same.
Physically the dip is harmless, because a junction 130 mV forward carries no current to speak of.

Fix
---

``xroffr`` (nfet_01v8, W = 1 L = 0.15, gate PD, like ``xroffn``) holds rsrc at VSS during power-down.
It turns on with ``xroffn``, so rsrc now dips by 30 to 47 mV, less than half the way to the step.
In operation it is off with about 60 mV across it, and IB_RING is unchanged in its fifth digit at
every corner. The 5 ns step limit has been
removed from the bias bench again. The bench runs in under 3 s of CPU time at every corner.

Figures
-------

``signoff sim benches/crossings.toml bias --corner C -j 1`` on the tree of 9688008 (switch, no
step limit). Every run gave ``start_ratio = 1``, ``wake_ratio = 1``, ``started = 1``,
``stopped = 1`` and ``released = 1``. The rsrc dip was read from a copy of each run's deck cut at
20.3 us with a 0.1 ns step limit, because the bench's own steps do not resolve it.

=========== ======= ======= ======= ======= ======== ========== ========= ==========
Corner      IREF_CP IB_RING IB_DIV  Power   CPU time Start node pd_ratio  rsrc dip
            (uA)    (uA)    (uA)    (mW)    (s)      (mV)                 (mV)
=========== ======= ======= ======= ======= ======== ========== ========= ==========
tt          10.185  10.026  10.025  0.1486  2.8      38.9       2.31e-5   -40.6
ss          8.291   10.652  10.677  0.1390  2.5      31.8       1.79e-4   -30.4
ff          12.486  9.827   9.838   0.1653  2.8      50.0       5.72e-5   -46.8
ss_cold     8.958   7.812   7.547   0.1141  2.6      32.8       4.34e-5   -39.7
ff_hot      10.345  12.561  14.139  0.1757  2.4      31.8       3.61e-3   -35.2
ss_low_rc   10.987  12.991  17.153  0.2028  3.1      23.5       1.35e-4   -31.8
ff_high_rc  9.426   7.941   6.654   0.1212  2.8      77.3       7.08e-5   -45.5
=========== ======= ======= ======= ======= ======== ========== ========= ==========

IB_RING, IREF_CP, IB_DIV, IB_BUF, the preset levels and the power are the same as on 73d75ba at the
six corners where that tree finished. With the switch and the step limit still in (5b56a23) the
operating-point figures are the same, and pd_ratio at tt reads 5.64e-5. At ff_high_rc IB_RING is
7.94 uA, against 7.93 uA before the ring core's devices were enlarged (f3a0722).
