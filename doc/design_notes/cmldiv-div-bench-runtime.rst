Run time of the div bench
=========================

The div bench is a chain of about 40 transients at one corner, each started from the ring's
kick, plus one AC point for cin_ff. Almost every time step sits at the limit of 50 points a cycle
of the highest frequency the run expects, so the CPU time follows the simulated length. A run
simulates its settling (2 ns and 6 ring cycles, or 6 ns and 8 cycles at the band top), the 8 ring
cycles that are judged, and whatever is left of its length after the last judged edge.

At tt the time went as follows:

.. list-table::
   :header-rows: 1

   * - Phase
     - Runs
     - Time points before
     - Time points now
     - CPU before (s)
     - CPU now (s)
   * - Ring map at code 4, 16 band ends and the trim-off point
     - 17
     - 20,197
     - 18,902
     - 93.4
     - 84.7
   * - NG codes 1 to 7 at the band top
     - 7
     - 10,447
     - 9,945
     - 44.9
     - 41.2
   * - Chosen code, upward from the band top
     - 2
     - 2,197
     - 2,071
     - 8.9
     - 8.5
   * - Chosen code, downward from 1.2 GHz
     - 7
     - 7,921
     - 7,447
     - 37.1
     - 35.1
   * - Fallback at the band top
     - 1
     - 1,489
     - 1,418
     - 5.9
     - 6.0
   * - Fallback, downward from 1.2 GHz
     - 6
     - 6,646
     - 6,247
     - 31.6
     - 29.4
   * - Whole bench (CPU of the ngspice run)
     - 40
     - 48,897
     - 46,030
     - 222.6
     - 206.0

These runs are the deck that ``signoff sim`` wrote at tt, run in plain ngspice with its .spiceinit
and an echo of each run's length added, one after the other on the shared machine.

What the bench changes
----------------------

Each run was sized for 10% (15% on most map points) under the frequency it expected, and 17% of
all time points came after the last judged edge. A run's time points up to some instant do not depend
on where the run stops: the first map point stopped at 25.5 ns and at 39.5 ns gives the same edges
to the last printed digit. Shorter runs therefore judge exactly the same windows, and the bench now
sizes every run for 3% under a closer guess:

* a target at its own frequency, or at band 7's top where it lies beyond
* a band's bottom at the band below's bottom times the last step between bottoms
* a band's top at its bottom times the rise over the band below, as before
* the trim-off point at band 7's top at that top over 1.1
* the first map point at 0.515 GHz, just under band 0's bottom at ss (0.524 GHz)

The time step is computed as before. Edges count only up to three steps before a run's end,
because ngspice cuts the last step to land on the stop time. A run that still ends before its last
edge is repeated, with a length taken from the last ring period it saw, so the repeat is the same
run carried further. No run was repeated at tt, ss or ff.

What we left alone
------------------

The time step stays. With trap, the ring's frequency moves with the step: the first map point at tt
reads 0.626165, 0.625939 and 0.625724 GHz at 10, 20 and 30 ps. A longer step would move flo and fhi
in their fourth digit, and the targets already run at about 55 points a cycle.

The settling stays. CKI passes the OE synchronizers only after two divided clocks (at 0.63 GHz its
first edge comes 7 ring cycles after the start), and the band-top runs keep their 6 ns for the tail
current, as the earlier cut below describes.

The map points stay separate runs. One transient stepping band and VCTRL would judge a divider that
keeps running instead of one started from the kick, and would move the map that places every target.

No sweep point can be skipped. Both downward sweeps already stop at the first point that fails or
that the ring cannot reach, and flo is the lowest point of the contiguous range, so every point
that runs is needed.

The KLU solver took 10% less CPU than the default Sparse solver for the same runs at tt (248
against 275 s, the two runs at once on a loaded machine), but it moves some figures in their sixth
digit (flo_ghz 0.602239 against 0.602235 at tt, clock_swing_min_mv 177.028 against 177.031 at ff).
The bench keeps the default solver, so that every figure stays exactly as it was.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt now
     - ss before
     - ss now
     - ff before
     - ff now
   * - flo_ghz (div_low)
     - 0.602235
     - 0.602235
     - 0.599239
     - 0.599239
     - 0.71684
     - 0.71684
   * - fhi_ghz (div_high)
     - 1.45368
     - 1.45368
     - 1.32687
     - 1.32687
     - 1.45647
     - 1.45647
   * - search_code_fails (div_search_code)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - tail_saving_pct (tail_saving)
     - 8.08374
     - 8.08374
     - 6.25359
     - 6.25359
     - 8.7779
     - 8.7779
   * - fallback_flo_ghz
     - 0.704835
     - 0.704835
     - 0.703646
     - 0.703646
     - 0.715966
     - 0.715966
   * - fallback_fhi_ghz
     - 1.20129
     - 1.20129
     - 1.20231
     - 1.20231
     - 1.2034
     - 1.2034
   * - cin_ff
     - 19.1046
     - 19.1046
     - 20.9319
     - 20.9319
     - 18.8851
     - 18.8851
   * - Time points, whole bench
     - 48,897
     - 46,030
     - 48,272
     - 45,187
     - 50,315
     - 47,605
   * - CPU of one ngspice run (s)
     - 222.6
     - 206.0
     - 225.9
     - 213.5
     - 285.9
     - 281.4

Every other printed figure and every run's measurements are unchanged as well, and so is the ff
run at 125 C and 1.71 V (flo_ghz 0.645092, fhi_ghz 1.45034, 35 runs). The figures come from
``signoff sim signoff/biequad.toml div --corner C --schematic`` on scratch copies of commit 9f1220e
with the three includes of 24bd557 (the same bench), before and after this change. The CPU times
come from the decks that signoff wrote at each corner, run in plain ngspice, before and after at
the same time at ss and ff and one after the other at tt, and the time points from the same decks
with an echo of each run's length added. The machine was shared with other helpers' simulations, and a repeat of the ff pair took
307.5 s before and 321.8 s after, so the CPU time of one run moves by 10% or more and the time
points are the measure to trust. The cut is about 6% of them at every corner.

With tests/faults/ng_diode.patch applied, the bench still fails div_low at ss: flo_ghz is 1.20472
(only code 1 divides at the band top) and search_code_fails is 17, as in a CI run on 6b30d45.

The earlier cut
---------------

The div bench took about 5 minutes a corner (302 s at tt and 272 s at ss, 40 and 39 runs). Every
run then settled for 6 ns and 8 ring cycles, judged 6 output periods and ran 3 cycles past them,
sized from 0.85 of the last point's frequency on the ring map.

A run of band 7 at VREF_HI shows the ring at its final period from the fourth cycle after the kick
and the divider toggling from about 4 ns. What takes longer is CKI: the buffers' OE synchronizers
need two divided clocks before the output gate opens, and at 0.63 GHz the first CKI edge came at
11.2 ns, about 7 ring cycles after the start. That cut settled for 2 ns and 6 cycles (6 ns and 8 at
the band-top code sweep and the fallback's band top), judged 4 output periods and ran 1 cycle past
them. It took tt from 302 to 186 s and ss from 272 to 177 s, and the steps from 80,402 to 48,925 at
tt and from 76,151 to 48,804 at ss (commit 186005a's bench at tt and e075cac's at ss before, two
runs at a time on the 8-core machine).

The latch tail current creeps for tens of ns after each start, because the 1.6 pF of tail gates on
VTAIL follow the tail nodes slowly. With the short settling everywhere, tail_saving moved from 8.12
to 7.72% at tt and from 6.35 to 5.69% at ss, so the two runs that give the NG and fallback tail
currents kept the long settling (8.09% at tt and 6.28% at ss). With ng_diode.patch, that bench gave
flo_ghz 1.0014 at ss.

Points that do not divide
-------------------------

With the settling judge (Div bench: the divider judged once it has settled), a point that never
divides moves its window 12 times before it fails, so it simulates about 24 ring cycles more than a
point that passes. None of the clean runs at tt, ss, ff or ss with 1.89 V and -40 C has such a
point (every point there passes within 0 to 2 moves), but the NG diode fault (tests/faults/ng_diode.patch) has
24 of its 40 at ss, and they took 62,447 of the 78,629 time points of its sweep runs.

A window now fails its point at once when it starts 20 ring periods or more after the kick and
neither output divides in it, which means that I and Q each show either no rise or at least one
rise every ring cycle. The slowest start we measured, at ss, 1.89 V and -40 C, put the first I edge
7.7 ns, or 9.4 ring cycles, after the kick, so 20 cycles leave more than twice that for a divider
that has not started yet. One that divides shows 4 rises in a window, and one that is settling
shows 4 or a few, so both go on moving as before. In the fault the failing windows hold 8 to 40
rises on I and Q (both follow the ring or chatter) and none on CKI.
The point that sets the fault's flo_ghz (band 6 with the trim off, 1.00005 GHz) had 4 I and 4 Q
rises in every window and passed after 9 moves, once CKI had come through, so the new rule leaves
it alone.

A point that passes is simulated and judged exactly as before. The runs below are ``signoff sim
signoff/biequad.toml div --corner C --at vdd=V --at temp=T -j 1`` on the bench of commit 73d75ba
(before) and of this change (after). The fault runs used a copy of the tree with
tests/faults/ng_diode.patch applied and ``make layout``, and the one at ss after the change had an
echo of each window's counts added, which changes no figure.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points of the sweep runs, before and after
     - Recovery case
     - CPU before and after (s)
     - Figures and run lines
   * - tt
     - 58,600, 58,600
     - 4,039
     - 412, 441
     - identical
   * - ss
     - 47,805, 47,805
     - 4,007
     - 304, 316
     - identical
   * - ff
     - 57,838, 57,838
     - 4,763
     - 448, 507
     - identical
   * - ss, 1.89 V, -40 C
     - 64,301, 64,301
     - 4,870
     - 486, 530
     - identical
   * - NG diode fault, ss
     - 78,629, 59,728
     - 33,181
     - 568, 419
     - identical figures and verdicts
   * - NG diode fault, tt
     - 79,345, 61,851
     - 39,487
     - 916, 583
     - identical figures and verdicts
   * - NG diode fault, ff
     - 81,788, 62,327
     - 47,693
     - 985, 641
     - identical figures and verdicts

The CPU times were taken beside other simulations on the shared 8-core machine and move by 10% or
more between repeats of the same deck, so the time points are the measure to trust. With the fault
every figure is the same as before, every run reads the same frequency, swing, tail current and
verdict, and the failing points now stop after 2 to 7 moves instead of 12. At ss div_low still
fails with flo_ghz 1.00005 and search_code_fails is 13. At tt flo_ghz is 0.600537, so div_low
passes there, and the fault shows as search_code_fails 17 and tail_saving_pct 14.74. The fault's
deck is 15 to 17% shorter. More than a third of what remains is its recovery case, which runs the
whole 400 ns because the divider never divides at band code 0 again. That case is left as it is,
because div_recovery allows a recovery anywhere within 400 ns and a shorter run would judge less
than the limit.

At ff, 1.89 V and -40 C the fault's run gives no figures to signoff, before this change as after
it. At band 3's top the judge resumes the run from the ring's 16th rise after 2 ns, which its
count of samples has seen, but ``meas tran tla when vck=0 rise=16`` does not find it, and signoff
takes a failed measure as a run without figures. div_low then fails as not measured, so the fault
is still caught there, but for a fault of the bench's resume step. The clean runs never took that
path. A mend must keep the pause of every resumed point where the measure works, so it needs its
own comparison at every corner, and it has not been done.

What we could not cut
---------------------

The planned length and each resume run on past the ring edges that the judge needs, by up to
about a ring cycle and a half. Pausing earlier and resuming only as far as the judge needs would
not keep the figures, because ngspice does not take the same steps after a resume as in an
unbroken run. In the quad bench a pause at 7 ns moved the ring's ninth rise by 0.08 ps (Quad
bench: run time, section A pause that moved the figures). Every point that passes would read
slightly different figures, so the pause schedule stays as it was. At the clean corners the
bench therefore costs what it did before this change.
