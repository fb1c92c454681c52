Loop: the cycles run did not stop at its end
============================================

The transistor cycles of the loop bench (benches/loop_cycles.sp) hold RST for a 50 ns warm-up and
then stop. benches/loop_split.py places REF and the RST release from FB's edges so far and writes
them to a command script, cycles_place.ngs, which the deck sources before it resumes. The run is
meant to end 10.5 REF periods after REF's first edge, once the 11 judged cycles are in, and the
script used to set that stop as well. The design review (R38) found that the run went on to the
transient's final time of 400 ns instead. At tt the end was placed at 283.4 ns, so 117 ns were
simulated past the judged cycles.

Cause
-----

ngspice keeps the stops, traces and saves of a circuit in one list. When a sourced command script
(a file that begins with ``*ng_script``) has run, ngspice empties that list (``inp_spsource`` in
its src/frontend/inp.c sets it to NULL), so a stop set inside the script is gone before
``resume``. We checked this with ngspice 45 on a small RC deck that stops at 10 ns and then sources
a script holding ``stop when time > 30n``. ``status`` inside the script lists both stops,
``status`` after the ``source`` lists none, and the resumed run goes on to its final 100 ns.

Fix
---

The script now only sets a variable, ``cycles_end``, and the deck sets
``stop when time > $cycles_end`` itself after the ``source``. ngspice substitutes the variable's
value in the control line. In the small deck the stop was listed as ``stop when time > 3e-08``
and the run ended at 30.001 ns.

The deck runs ``delete all`` before it sets the new stop. A stop that has fired stays true, and in
the small deck a warm-up stop left in the list ended the resumed run again at once (at 10.003 ns).
With ngspice 45 the ``source`` has already emptied the list, so the deletion only guards against
that. It also drops the deck's saves, which does no harm because a running analysis keeps the
vectors it was started with. In the small deck the resumed run still held just the saved vectors,
each with all of its 3,012 points.

The bench now fails when the cycles waveform does not end between the placed end and 0.1 ns after
it. Run on the folder of the run before the fix, the check gives "cycles: the run ended at 400.000
ns, placed to end at 283.402 ns". A stop line whose variable was never set gives ngspice's "Syntax
error parsing breakpoint specification", which fails the run as well. The whole transistor loop of
``make loop-full`` uses the same deck and check, so it will now end at its own placed end, a little
before 4 us. That run was not repeated.

Runs
----

Both runs are ``signoff sim signoff/biequad.toml loop --corner tt`` timed with /usr/bin/time -v,
one after the other. The run before is on the tree of commit 3ca4a93. The run after is on the
tree of commit 88cf62e with this change. The logic changes of 88cf62e left the logic words, the
block fits and the calibration of the loop bench exactly as before.

Every figure the bench prints is the same in both runs except the CPU times and
``cycles_periods_counted``. The count takes every whole FB period of the run, so it drops from 18
to 12 periods now that the run ends with the judged cycles. The cycles waveform of the run after is
the first 17,984 rows of the one before, bit for bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Both runs
   * - band, ng, icp
     - 12, 4, 6
   * - settle_locked, settle_offset_ps, settle_freq_error_pct
     - 1, 50.5, -0.0047
   * - settle_start_offset_ns, settle_vctrl_lock_v
     - -4.910, 0.8175
   * - settle_ratio_changes, settle_us
     - 154, 1.424
   * - cycles_wrong_counts, cycles_step_ns, cycles_end_offset_ns
     - 0, -4.962, -2.781
   * - cycles_correction_pct, cycles_vctrl_lock_v
     - 79.8, 0.8232
   * - cycles_ring_ghz, cycles_power_mw
     - 1.20069, 9.238
   * - model_vctrl_v, model_end_offset_ns
     - 0.8322, -2.608
   * - locked, power_mw, model_error_pct
     - 1, 9.238, 4.5

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - cycles run's last time point
     - 400.000 ns
     - 283.404 ns
   * - cycles run's time points
     - 25,393
     - 17,984
   * - cycles_periods_counted
     - 18
     - 12
   * - cycles_cpu_s
     - 301
     - 193
   * - settle_cpu_s
     - 83
     - 70
   * - cpu_s (settling and cycles runs)
     - 384
     - 263
   * - whole bench, user and system CPU
     - 586 s
     - 435 s
   * - cycles deck run alone, user and system CPU
     - 329 s
     - 209 s

The settling run is the same deck in both and gave the same waveform, so its 83 against 70 s shows
how far the CPU time of one deck moves between runs on this machine. The cycles deck was also run
alone under ``/usr/bin/time -v ngspice -b`` in a copy of each run folder, one after the other, and
gave the same waveforms as in the bench. Both pairs show the cycles run about 36% cheaper, a
little more than the 29% fewer time points. At tt the bench took 151 s less CPU in all, 108 s of it
in the cycles run. The fallback bench runs the same cycles deck and was not rerun.
