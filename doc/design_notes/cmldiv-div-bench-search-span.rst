Div bench: search-code points and recovery from above the range
================================================================

Which map points count
----------------------

The div bench maps the ring at the band search's NG code 4, taking each
capacitor band's bottom at VREF_LO with the trim off and its top at VREF_HI
with the trim on, plus band 7's top with the trim off. search_code_fails
used to count a failure at any of these 17 points. At ss, 1.89 V and -40 C
band 7's top reaches 1.59 GHz with the trim off and 1.66 GHz with it on,
and the band search never needs to count there.

The band search walks the band codes up from 0 and counts FB at VREF_LO and
at VREF_HI of each. Only a code whose range holds the target can pass. Below
the targets a divider that miscounts free-runs, so its count difference fails
the slope test and the code is passed over (design review, R2). Above them
the walk has already stopped, or the code counts over 2048 at VREF_LO and
cannot bracket the target. So a band's two map points count only where its
range, bottom to top, overlaps 0.796 to 1.2 GHz (N = 8 to 12 with the
spread's bottom) widened by 7.5% each way, that is 0.74 to 1.29 GHz. The
7.5% is three sigma of the ring's frequency over IB_RING's mismatch, at
about 2.5% a sigma. Band 7's top with the trim off counts where band code 14
overlaps the same span, and a band with a point that gave no frequency
always counts. The bench prints how many points counted as
search_code_points.

At ss, 1.89 V and -40 C this leaves out band 7 (1.405 to 1.662 GHz) and its
trim-off top, so 14 points count. At tt all 17 count, at tt with 125 C and
1.71 V 15, and at ss 13, where the lowest bands lie under 0.74 GHz.
The ring map itself is unchanged, since the targets of every later phase are
placed on it.

Recovery from above the range
-----------------------------

A divider that stops toggling above its range would stop FB during a band
walk, and the pump would then drive the ring still faster. The bench
therefore runs one more case after the AC point. The ring runs at its
fastest setting (band code 15 with VCTRL at VDD) for 24 ns with the divider
at NG code 4. Then band code 0 and VREF_LO are applied at once, which is
where the band search restarts after a walk or a loss of lock. The divider
is judged on windows anchored on the ring's edges after the change, moved on
one output period at a time, with I, Q and FBI (the MMD's clock) counted and
the lag judged as at every other point. recovery_ns is the time from the
change to the start of the first window that passes. The search waits 200
REF cycles (4 us) before it counts, and the div_recovery row allows a tenth
of that. Where the divider has not recovered 400 ns after the change, the
bench prints no recovery_ns and the row fails.

.. list-table::
   :header-rows: 1

   * - Point
     - overdrive_ghz
     - I edges in 8 ring cycles at the top
     - recovery_ns
   * - ss, 1.89 V, -40 C
     - 1.817
     - 4
     - 3.35
   * - tt
     - 1.619
     - 4
     - 6.85
   * - ss (125 C, 1.71 V)
     - 1.331
     - 4
     - 4.18

The extracted divider still divides at the ring's fastest setting at every
point run, so the failures that the map showed at band 7's top were
the slow start of cmldiv-div-bench-settling.rst and not a miscount. On the
first version of this case the overdrive frequency was counted up to the
very last time point, where a rise seen between samples could not be
measured, and the tt run at 125 C and 1.71 V printed overdrive_ghz 0 with an
error in its log. The count now stops three steps before the end, as at the
other points.

At ss the ring's fastest setting reaches only 1.331 GHz, so there the case
tests the band change alone. The runs are ``signoff sim
signoff/biequad.toml div --corner C --at vdd=V --at temp=T`` at each corner's
own supply and temperature and at ss, 1.89 V, -40 C, on the bench of this
change (the ss run on the version before the GCKP swing was taken a cycle at
a time, whose other figures are the same).
