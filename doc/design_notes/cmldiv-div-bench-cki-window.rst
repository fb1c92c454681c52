Div bench: the buffered clock counted on the ring's window
==========================================================

Each div bench run counts the rising edges of IP-IN, QP-QN and CKI in the
same window, from the ring's 7th rising edge after the settling time to its
15th, and a point divides when all three count 4. On the extracted divider
the map point at the top of band 7 with the trim on failed at tt (1.476 GHz,
layout f2ca542 and again with the split loads of 3e7dc66) and at ss
(1.244 GHz, layout 054ea55, ``signoff sim signoff/biequad.toml div --corner
ss``), so search_code_fails read 1. The counts were 4 4 5 each time. I and Q
divided. CKI counted one edge too many.

We reran the ss point on the same deck with the run's .spiceinit and wrote
its waveforms. The ring's window ran from 7.452 to 13.886 ns, and CKI rose at
6.011, 7.452, 9.024, 10.610, 12.212 and 13.813 ns. Its periods were 1.441,
1.572, 1.586, 1.602 and 1.601 ns against two ring periods of 1.606 ns. The OE
gate had opened 1.4 ns before the window, and the buffer's delay was still
shrinking by about 60 ps. Its edge at 7.452 ns fell on the window's start and
the one at 13.813 ns just inside its end, so the window held five. The
extracted divider starts about 0.3 ns later than the schematic, which moved
CKI's first edges onto the boundary. Added capacitance on the mid nodes moves
that edge too, which is why 1 fF more a mid node passed and 2 fF failed in
the single-point runs of cmldiv-layout-split-loads-speed.rst.

The bench now counts CKI over a window of the same length anchored on its
own edges, so both ends fall between CKI edges. A first version started the
window half an output period before CKI's first rise after the ring's window
opened (commit 1bea21f). Its end then often lay past the run's end, and 2 to
4 runs a corner were repeated at a greater length (42 to 44 runs at tt, ss
and ff in ``make layout-compare`` on 1bea21f, against 40). The window now
ends at CKI's last rise before the ring's window closes and starts seven
ring periods earlier, which needs no time past the ring's window. I and Q
keep the ring's window, and the phase checks are unchanged.

Slow start at ss and -40 C
--------------------------

``make crossings-div`` on 1bea21f gave search_code_fails 6 at ss_cold (ss,
-40 C, 1.71 V, R and C high), from band 4's top up. I and Q counted 4 at
each of those points, and CKI counted none. A rerun of band 6's bottom
(1.203 GHz) with its waveforms written showed the ring starting at 1.6 ns,
I's first rise at 7.86 ns and CKI's at 10.00 ns. The extracted divider
takes about 6 ns to leave the balanced point there, so CKI had not come
through when the window opened at 7.52 ns. On the schematic the same
crossing had divided at every point (cmldiv-crossing-corners.rst). A run in
which I and Q divide and CKI does not is now repeated once with the 6 ns and
8 cycles of settling that the band-top runs use, and judged on that run.

.. list-table::
   :header-rows: 1

   * - Run (layout of d4a7ee2, split loads)
     - flo_ghz
     - fhi_ghz
     - search_code_fails
     - band 7 top, trim on
   * - tt, before
     - 0.6017
     - 1.4531
     - 1
     - 1.478 GHz, counts 4 4 5
   * - tt, first CKI window
     - 0.6017
     - 1.4531
     - 0
     - 1.478 GHz, counts 4 4 4, drift 0.0134, lag 0.222
   * - ss, before (layout 054ea55)
     - 0.5992
     - 1.3242
     - 1
     - 1.244 GHz, counts 4 4 5
   * - ss, first CKI window
     - 0.5992
     - 1.3240
     - 0
     - 1.243 GHz, counts 4 4 4, drift 0.0253, lag 0.201
   * - tt, final window and slow-start rerun (tree of 1bea21f with this bench)
     - 0.6017
     - 1.4531
     - 0
     - 40 runs, as in the CI run of 0a92835
   * - ss, the same
     - 0.5992
     - 1.3240
     - 0
     - 40 runs
   * - ss_cold, first CKI window (1bea21f)
     - 0.6065
     - 1.2693
     - 6
     - CKI late from band 4's top up
   * - ss_cold, final window and slow-start rerun
     - 0.6064
     - 1.4580
     - 0
     - 48 runs, 8 of them repeated with the long settling

The tt "before" row is the run of cmldiv-layout-split-loads-speed.rst. The
first window's runs were ``signoff sim signoff/biequad.toml div`` at tt and
ss on a copy of d4a7ee2 with only the bench changed. The final bench ran
with ``signoff sim`` at tt and ss (signoff/biequad.toml) and at ss_cold
(benches/crossings.toml) on the tree of 1bea21f with the bench of the next
commit. The div_high figure at ss_cold rose from 1.2693 to 1.4580 GHz
because the upward sweep's runs had been cut short by the same late CKI.
