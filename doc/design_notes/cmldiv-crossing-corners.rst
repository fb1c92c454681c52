Divider at the crossing corners
===============================

The div bench was run once at the four crossings of the specified ranges
with ``make crossings-div`` (one corner a ``signoff sim`` run, the ring fed by
the bias block, tree of this change). The first two are the slow-cold and
fast-hot-low-supply corners, the other two put the passives against the
transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - NG range, code 4 (GHz)
     - Codes 1 to 7 dividing at the band top
     - Search code failures (of 16)
     - Fallback range (GHz)
     - Ring swing, least and at the top (mV pp)
     - Divider current, code 4 (mA)
   * - ss, -40 C, 1.71 V, R and C high
     - 0.60 to 1.45
     - 7
     - 0
     - 0.70 to 1.20
     - 133, 170
     - 1.12
   * - ff, 125 C, 1.71 V, R and C low
     - 0.72 to 1.45
     - 7
     - 0
     - none
     - 224, 248
     - 1.92
   * - ss, 125 C, 1.71 V, R and C low
     - 0.78 to 1.45
     - 7
     - 0
     - none
     - 257, 293
     - 2.30
   * - ff, -40 C, 1.89 V, R and C high
     - 0.60 to 1.44
     - 7
     - 0
     - 0.70 to 1.21
     - 150, 184
     - 0.94

Every NG-mode figure holds at every crossing. The lowest ends are set by the
sweep (0.6 GHz) or by how slow the ring can run there, and the highest by the
sweep's last point (1.45 GHz). At ss and -40 C the ring gives only 133 mV pp
at band 0, about 0.6 of its swing at tt, and the divider still divides.

The fast, hot, low-supply crossing is the case of the design review's R16,
where the first divider miscounted at the search code with the ring's drive
and only code 7 divided from 1.0 to 1.25 GHz. It is mended by the latch
tails (see the note on the ring drive), and it is now a pair of rows of the
project's configuration, div_low_fast_hot and div_high_fast_hot, which run
the div bench at ff with 125 C and 1.71 V.

Fallback at the hot, low-resistance crossings
---------------------------------------------

At 125 C with low resistors the bias block's IB_DIV is about 35% (ff) and 60%
(ss) above its tt value, so the fallback's latch tails reach 1.0 to 1.2 mA.
With that much current code 0 free-runs, for example 18 I edges in 12 ring
periods at 1.27 GHz at ff, while CKI still counts the right 6. The fallback
is required at tt only, where it divides from 0.70 to 1.20 GHz, and NG mode
divides at these crossings, so we list the case here rather than mend it.

The extracted divider at the crossings
--------------------------------------

``make crossings-div`` ran the same four crossings on the extracted divider
(1bea21f). Three of them held every NG-mode figure with no search code
failure: ff, 125 C, 1.71 V gave 0.644 to 1.450 GHz, ss with low R and C at
125 C 0.669 to 1.441 GHz, and ff with high R and C at -40 C 0.602 to
1.460 GHz. At ss, -40 C, 1.71 V the search code failed at 6 band edges from
band 4's top up, and div_high read 1.269 GHz. I and Q divided at those
points, but the extracted divider took about 6 ns to start from its kick and
CKI had not come through when the count began. With the div bench's rerun of
such a point (cmldiv-div-bench-cki-window.rst) that crossing gives 0.606 to
1.458 GHz with no failure. The fallback still does not divide at the two hot
crossings with low resistors, as on the schematic.
