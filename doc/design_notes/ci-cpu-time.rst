CI: CPU time over the 150-minute aim
====================================

The CI run on commit 6b30d45 (fresh clone, empty HOME, quiet machine) ended SIGNOFF OPEN with exit
0 in 1,639 s of wall time, but took 9,033 s of CPU, 33 s over the 150-minute aim. The run on
0edeed2 had taken 8,925 s beside other jobs.

Most of the rise comes from IB_RING's own core. Every bench that holds the bias block simulates its
extra devices at every time point. The ring bench at tt took 171 s of CPU with the core and 154 s
with the bias block of 7f4fdf7, both on the same ring bench and run side by side.

Three benches saved every node of their transients, although they read only a few. They now save
only the vectors that they measure or write:

========= ========================= ============== =============================
Bench     CPU time before and after Figures        Run
========= ========================= ============== =============================
ring, tt  172 s, 163 s              identical      side by side, tree of 6b30d45
quad, tt  43.8 s, 41.5 s            identical      one run without mismatch
mmd, tt   136 s, 132 s              identical rows one after the other
========= ========================= ============== =============================

The quad bench also starts its band walk one band higher (commit 44d2a4b), which saves one 12 ns
run a sample at tt and leaves all 30 samples' figures unchanged.
