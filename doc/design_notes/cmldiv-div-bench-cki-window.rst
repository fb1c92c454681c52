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

The bench now counts CKI over a window of the same length that starts half
an output period before CKI's own first rise after the ring's window opens,
so both ends fall between CKI edges. A run too short to hold that window
counts as short and runs again at twice the length. I and Q keep the ring's
window, and the phase checks are unchanged.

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
   * - tt, with the CKI window
     - 0.6017
     - 1.4531
     - 0
     - 1.478 GHz, counts 4 4 4, drift 0.0134, lag 0.222
   * - ss, before (layout 054ea55)
     - 0.5992
     - 1.3242
     - 1
     - 1.244 GHz, counts 4 4 5
   * - ss, with the CKI window
     - 0.5992
     - 1.3240
     - 0
     - 1.243 GHz, counts 4 4 4, drift 0.0253, lag 0.201

The tt "before" row is the run of cmldiv-layout-split-loads-speed.rst. The
runs with the window were ``signoff sim signoff/biequad.toml div`` at tt and
ss on a copy of d4a7ee2 with only the bench changed.
