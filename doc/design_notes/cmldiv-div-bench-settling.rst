Div bench: the divider judged once it has settled
=================================================

Each div bench run starts the ring and the divider from a kick and measures
the ring over 8 cycles after 2 ns and 6 cycles of settling. The divider used
to be judged on that same window, with its I/Q lag taken at the first I rise
in it.

At ss, 1.89 V and -40 C the extracted divider is slow to start. A 60 ns run
of band 4's top with the trim on (1.217 GHz) shows no I edge until 7.7 ns
after the kick, and the lag then grows period by period as 0.158, 0.210,
0.231, 0.240, 0.245 and 0.247 before it holds at 0.249. The bench took the
lag at about 7 ns, where it still read 0.14 to 0.16, so five map points
failed and both NG sweeps stopped at their first point. The divider was
dividing at every one of them.

The bench now moves the divider's window on one output period at a time
until the lags at its four I rises lie within 0.01 period of each other,
and judges counts, drift and lag on that window as before. A window that
is not steady after 12 moves fails the point. The ring's frequency, swing
and tail current stay on the first window, so a point that was steady there
prints exactly what it printed before. Each run is paused at its planned
length and resumed only as far as the moving window needs, which costs far
less than a second run. This replaces the repeat of a short run and the
repeat with 6 ns of settling for a late CKI, since both cases are now met by
running on.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.89 V, -40 C, before
     - after
   * - flo_ghz
     - 1.2789
     - 0.62231
   * - fhi_ghz
     - 1.2789
     - 1.4574
   * - search_code_fails
     - 5
     - 0
   * - codes_dividing_at_top
     - 7
     - 7
   * - runs, window moves
     - 37 runs
     - 42 runs, 0 to 5 moves each

Before is ``signoff sim signoff/biequad.toml div --corner ss --at vdd=1.89
--at temp=-40`` on f3a0722, and after is the same command on the bench of
this change. The moved windows at that corner are mostly 2 to 5 output
periods, and the NG sweeps now run their full length, so the bench's time
points there rose from 45,153 to 64,849. At tt the windows move by 0 to 2
periods, every printed figure is unchanged, and the time points rose from
46,360 to 55,781, of which 4,298 are the recovery case of
cmldiv-div-bench-search-span.rst. The CPU time of ``signoff sim`` for one
point went from about 231 to 282 s at tt and from 215 to 307 s at ss, 1.89 V,
-40 C, on a machine shared with other simulations.
