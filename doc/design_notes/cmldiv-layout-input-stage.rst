Divider layout with the clock input stage
=========================================

The clock input stage adds a row of its own to the divider's layout, between
the tail row and the clock row, and its tail joins the tail row. The NG pairs
and the clock devices keep their rows at their new sizes. Figures below are
from commit 3bdec20, `signoff run signoff/cmldiv.toml --only drc,lvs,pex`:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, 61.8 by 123.0 um (7,598.3 um2) and 544.9 fF of extracted wiring in
all. The layout without the stage (3e7dc66) took 61.8 by 98.9 um.

Rows
----

From the bottom, the rows are now:

1. the bias row, as before
2. the tail row, XITAIL and XQTAIL next to the centre line and the input
   stage's tail XKTAIL outside them, as two halves of ten 10 um fingers
3. the input stage row, with the input pair on the centre line, then on each
   side a load, a coupling capacitor and its bias resistor
4. the clock row, four 2 um units of the hold device next to the centre line
   and four of the track device outside them, in each half
5. the pair row, as before
6. the negative-gm row, the NG pair in 2 um halves at L = 0.3 um (ABBA) and
   its tail switches in 1 um units
7. the mirror row with the loads, as before

The NG pair's units are taller than the switches, so the two groups keep
their own rings 0.6 um apart, as in the note on shared guard rings.

Channel A, between the tail row and the stage row, carries the tail nets and
the stage's KOP, KT and KON. Channel A2, between the stage row and the clock
row, carries VDD for the stage's loads, CKP and CKN, and the clock tracks
with their crossover as before.

Input stage
-----------

The pair is drawn as four 6 um units in one line, ABBA, with XKINN's units
inside and XKINP's outside, so the pair's centroid is on the centre line.
Its gates rise to the CKP and CKN tracks, and its drains and sources drop to
channel A. Both input tracks span the outer gates, and each has an empty
slot on both sides, so CKP and CKN see the same neighbours. KOP and KON lie
on either side of KT, each with an empty slot on its other side, and run to
the same length (KOP to the left capacitor, KON to the right one).

Each load stands next to the pair, and each capacitor next to its load. The
capacitors are placed mirrored, with their bottom plate terminals (the
generator's metal4 strip) on the inner side. That strip rises straight to
the clock track in channel A2 and lands at the gate line of the innermost
track device unit.
The top plate drops on metal4 to its output track in channel A. So neither
gate node nor output runs further than the clock row and the stage need. The
bias resistors stand outside the capacitors, over a source stripe of the
input tail, and their top contacts join the bottom plates on metal3.

The IB and VDD risers pass over the pair at 1.6 um either side of the centre
line, and the NG code risers at 0.8 um and on the line itself. The VTAIL and
VBCK risers end in channel A, and TI and TQ rise over the pair's outer ring
bars.

Ports
-----

CKP and CKN are now labelled on metal3, on their tracks in channel A2 above
the input pair. The other ports are where the divider layout note puts them.
The gate nodes are labelled GCKP and GCKN on their tracks in channel A2.
These labels are not ports.

Wiring
------

The extracted wiring of the new and the fast nodes (fF, all couplings
summed, 3bdec20 and the same at 543feb6):

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - Largest parts
   * - GCKP, GCKN
     - 25.61, 25.57
     - 11.56 and 11.57 to KOP and KON, 9.79 and 9.73 to VSS, 1.15 to each
       other
   * - KOP, KON
     - 21.99, 21.78
     - 11.56 and 11.57 to the gate nodes, 4.34 and 4.13 to KT, 4.08 and
       4.14 to VSS
   * - KT
     - 43.08
     - 18.44 to VSS, 13.80 to IB
   * - CKP, CKN
     - 3.85, 3.65
     - 1.49 and 1.44 to VSS, 0.83 to each other
   * - TI, TQ
     - 28.54, 28.78
     -
   * - IP, IN / QP, QN
     - 14.68, 15.02 / 15.23, 14.66
     -
   * - MIP, MIN / MQP, MQN
     - 13.25, 13.07 / 13.27, 13.07
     -
   * - SING, SQNG
     - 12.00, 12.01
     -

The 11.6 fF between each capacitor's plates comes from the edges outside
the MIM area, so it adds to the coupling rather than loading the gates. What
loads each gate node is about 14 fF, against about 12.2 fF at 3e7dc66 with
the 6 um capacitors. The schematic puts the bottom plate on the gate node,
and by the extraction rules' area and perimeter terms for metal3 over the
substrate the larger plate accounts for about 2 fF of the rise.

Div bench at tt
---------------

`signoff sim signoff/cmldiv.toml div --corner tt`, on the extracted divider
and with `--schematic`:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic (c7ec997, div-tt-sch)
     - Extracted (159f152, div-tt)
     - Extracted (543feb6, div-tt-543feb6)
   * - flo_ghz, fhi_ghz
     - 0.6011, 1.4530
     - 0.6007, 1.4526
     - 0.6007, 1.4527
   * - search_code_fails
     - 0
     - 0
     - 0
   * - codes_dividing_at_top
     - 7
     - 7
     - 7
   * - fallback_flo_ghz, fallback_fhi_ghz
     - 0.7051, 1.2026
     - 0.7049, 1.2027
     - 0.7049, 1.2027
   * - clock_swing_mv, clock_swing_min_mv
     - 237.8, 197.2
     - 235.4, 196.2
     - 235.5, 196.3
   * - cin_ff
     - 17.21
     - 21.41
     - 21.16
   * - tail_ua, power_mw
     - 2508, 4.518
     - 2526, 4.552
     - 2525, 4.549

The ranges hardly move once drawn. The ring sees 4.0 fF more on each clock
side, mostly the pair's gate lines and the input tracks, which is inside the
25 fF that the divider clock input stage note allows once drawn. Only tt was
run. The run folders are under /tmp/hD/runs.

Quad bench at tt
----------------

`signoff sim signoff/biequad.toml quad --corner tt --samples 0`, without
mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic (c7ec997, quad-tt-sch)
     - Extracted (543feb6, quad-tt-543feb6)
   * - gate_swing_mv
     - 644.8
     - 601.0
   * - error_deg
     - 0.076
     - 0.103
   * - duty_lo_pct, duty_hi_pct
     - 50.014, 50.015
     - 50.052, 50.059
   * - skew_rise_deg, skew_fall_deg
     - 0.075, 0.073
     - 0.137, 0.110

The gates keep 0.93 of the schematic's swing, close to the 608 mV that the
divider clock input stage note found with 16 fF added on each gate node. The 30 mismatch
samples were not run on this layout.

Faults
------

With the I half's tail contact removed (ng_tail_contact) LVS fails, because
SING splits into the NG pair's sources and the DAC switches' drains (run on
3bdec20, 43 nets in the layout against 42). With the NG pairs wired as
diodes in both netlists (ng_diode) the layout still matches. The div bench
on that tree (`signoff sim signoff/biequad.toml div`, 543feb6 with the
patch) still divides at tt, where the code search falls back to code 1 and
div_low reads 0.601 GHz (div-tt-diode), but at ss the range starts at
1.002 GHz and div_low fails (div-ss-diode). div_search_code fails at both
corners with 17 points. The stronger clock from the input stage carries the
diode-loaded latches at tt, so the fault is caught at ss only.
