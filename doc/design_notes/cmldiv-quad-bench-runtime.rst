Quad bench: run time
====================

Each quad bench sample searches VCTRL for a 1.2 GHz ring and then runs the 37 ns main transient
at a 10 ps step, in which the OE gate, the quadrature, duty, skew and delays are measured. The
search walks the bands from band 5 and then takes secant steps on VCTRL, and every search run
measures the ring between its third and ninth rise. At tt without mismatch the search took three
runs of 12 ns (935, 984 and 974 time points) and the main run 3,749 points.

The ninth rise comes at 7.8 to 8.6 ns, so a third of each search run bought no figure. The first
run still runs the full 12 ns, since nothing is known of its frequency yet. Every later run ends
at the tenth rise for a frequency 10% under the lower of the last run's frequency and the target
(0.6 ns plus ten periods), which covers the next band up and the secant steps. Where the tenth
rise is not in by three steps before the end, the run is repeated for the full 12 ns. Up to its
last few steps a transient does not depend on its stop time, so fgot and every figure stay
exactly as they were. The main run is left at 37 ns, because the OE gate check needs the quiet
outputs up to its end.

.. list-table::
   :header-rows: 1

   * - Run
     - Search time points
     - Whole sample
     - CPU (s)
     - Figures
   * - tt without mismatch, before
     - 2,893
     - 6,642
     - 149.5
     -
   * - tt without mismatch, after
     - 2,576
     - 6,325
     - 81.0
     - identical
   * - 30 samples at tt, before
     - 91,315
     - 203,925
     - 3,233
     -
   * - 30 samples at tt, after
     - 80,992
     - 193,602
     - 3,703
     - identical

The runs are ``signoff sim signoff/biequad.toml quad --corner tt --samples 0 -j 1`` and ``signoff
sim signoff/biequad.toml quad --corner tt --samples 30 -j 1`` on commit 73d75ba (before) and on the
bench of this change (after). The CPU times were taken at changing loads of the shared machine
and do not compare: the 30-sample pair ran side by side for most of its length, and the run with
fewer time points still took more CPU. Every figure of all 30 samples is the same.

A pause that moved the figures
------------------------------

The first version of this change paused every search run at 7 ns with ``stop when`` and resumed it
in 0.5 ns steps until the tenth rise was in. The figures moved: without mismatch the ninth rise of
the first run went from 8.590870 to 8.590788 ns while the third (before the pause) stayed, VCTRL
from 0.846551 to 0.846508 V and error_deg from 0.0992867 to 0.100161. Over the first ten
mismatch samples error_deg moved by up to 0.0047 deg, skew_rise_deg by up to 0.0065 deg,
gate_swing_mv by up to 0.09 mV and delay_outf_ps by up to 0.15 ps. The
cause is that ngspice does not take the same time steps after a resume as in an unbroken run. The
bench now sets each run's length up front instead, which leaves the figures exactly as they were.
