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

The extracted divider
---------------------

The extracted divider has 108 transistors where the schematic has 41, because the generators' fingers
and the row-end dummies come out as devices of their own, and 287 capacitors. The div bench
at tt took 282 s of CPU a run on it (layout of d4a7ee2), against 232 s on the schematic in the CI run
of 0a92835, and the quad bench's 30 samples at tt took 1,883 s against about 1,650 s. The configuration
of the drawn divider runs the div bench three times more, so the div bench now runs ten times in CI
(four corners in signoff/biequad.toml, three in the NG diode fault and three in signoff/cmldiv.toml).

Two changes take most of that back without moving a figure:

* The div bench sizes each run closer to the frequency it expects (commit 3097bbb,
  doc/design_notes/cmldiv-div-bench-runtime.rst).
* The div, quad and ring benches and the model's transient decks use the KLU solver, as the mmd,
  pump and loop benches already did. None of them runs .noise, which KLU breaks.

========= =========================== ======================= =====================================
Bench, tt Before and after (CPU, s)   Figures                 Runs
========= =========================== ======================= =====================================
ring      215, 192                    identical               side by side, trees d4a7ee2 and 1bea21f
div       282, 205                    identical               d4a7ee2 with the CKI window, 1bea21f
quad      43.5 with KLU               identical to 3e7dc66's  one run without mismatch
model     320, 318                    identical               3097bbb, 1bea21f
========= =========================== ======================= =====================================

The logic's flow
----------------

The flow bench adds the logic's OpenROAD flow to CI: 964 s of CPU in ``make flow`` (two threads, 559 s
of it in detailed routing and 200 s in global routing). The cycles run of the loop and fallback
benches now stops at its placed end, which took 151 s of CPU off the loop bench at tt
(doc/design_notes/loop-cycles-stop.rst). The CI run on commit 290cb4d (fresh clone, empty HOME) ended
SIGNOFF OPEN for biequad, with quad_error the only open item, and SIGNOFF PASS for cmldiv, in 2,047 s
of wall time and 9,765 s of CPU. That is 765 s over the 150-minute aim, against 11,106 s for the
previous CI run without the flow. Cutting the rest is still open.

The divider's input stage and the div bench's settling judge
-------------------------------------------------------------

The CI run on commit 539f3da (fresh clone, empty HOME) took 3,391 s of wall time and 17,886 s of CPU,
almost twice the aim, and failed the loop bench at ss (see the note on the cycles run's operating
point). From the run folders' file times, one process a run, the largest shares were the quad bench's
30 samples at tt (2,985 s, against about 1,900 s before), the loop bench (2,683 s for three corners,
the broken ss run included), the div bench (2,461 s for five runs, about 490 s a run against 205 s),
the NG diode fault's three div runs (1,701 s, every failing point now running to the settling
judge's time-out), the model bench (1,299 s) and the pump mirror fault (1,194 s). These are wall
times of runs that shared eight cores, so they overstate each run's own CPU. At this CPU time the
run would not land within 120 minutes on two cores. Cutting it is open: a failing point that never
toggles at half the ring's rate need not wait for the full time-out, and the NG diode fault can be
aimed at a shorter run.

Idle div points and the quad bench's search runs
------------------------------------------------

At the clean corners the div bench has no point that waits for the settling judge's time-out,
since every point there passes within 0 to 2 window moves. Its time goes into the transients that
the judge reads, and those cannot be shortened: a run paused earlier and resumed does not take the
same steps as an unbroken one, so every figure would move. The div bench therefore costs at tt, ss
and ff what it did, and the change helps where points fail. A window that starts 20 ring periods
or more after the kick and in which neither output divides now fails its point at once (Run time
of the div bench, section Points that do not divide). That takes the NG diode fault's deck at ss
from 111,810 to 92,909 time points with every figure unchanged, and its decks at tt and ff by 15%.
More than a third of what remains is the 400 ns recovery case.

The quad bench's search runs now end at the ring's tenth rise instead of 12 ns, except the first
(Quad bench: run time), which leaves every figure exactly as it was.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time points before and after
     - CPU before and after (s)
     - Figures
   * - div, tt
     - 62,639, 62,639
     - 412, 441
     - identical
   * - div, ss
     - 51,812, 51,812
     - 304, 316
     - identical
   * - div, ff
     - 62,601, 62,601
     - 448, 507
     - identical
   * - div, ss, 1.89 V, -40 C
     - 69,171, 69,171
     - 486, 530
     - identical
   * - div with the NG diode fault, ss
     - 111,810, 92,909
     - 568, 419
     - identical
   * - quad, tt, no mismatch
     - 6,642, 6,325
     - 149.5, 81.0
     - identical
   * - quad, tt, 30 samples
     - 203,925, 193,602
     - 3,233, 3,703
     - identical

Time points are those of the div bench's transients (sweep runs and recovery case) and the quad
bench's search and main runs, without the AC point. The div runs are ``signoff sim
signoff/biequad.toml div --corner C --at vdd=V --at temp=T -j 1`` at each corner's own supply and
temperature, on commit 73d75ba (before) and 0c1f4b6 (after), the fault's on a copy of each tree
with tests/faults/ng_diode.patch applied and ``make layout``. The quad runs are ``signoff sim
signoff/biequad.toml quad --corner tt --samples N -j 1`` on 73d75ba and on 4ef76fe. The CPU
times were taken on the shared 8-core machine beside other simulations, and the same deck moved by
10% and more between runs, so only the time points compare exactly.
