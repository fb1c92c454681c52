Divider layout: split loads and the top of band 7
=================================================

To match the latch loads, each load became two parallel res_high_po_2p85
pieces of 11.55 um, drawn ABBA with its partner (commits 66101ff and
3e7dc66, see cmldiv-layout.rst). The div bench at tt on the extraction of
3e7dc66 (`signoff sim signoff/cmldiv.toml div --corner tt --out
/tmp/loads/div_tt`, 387 s of CPU) lost the band search's code at the top of
band 7 again. Code 4 at band 7 with the trim on (1.478 GHz, VCTRL at
1.17 V) counted 4 4 5, so search_code_fails went from 0 to 1, which the
div_search_code row does not allow. At 7cc908a the same point divided with
a drift of 0.0128 and a lag of 0.223. The other figures did not move (table
in cmldiv-layout-extracted-speed.rst).

Each mid node carries 2.8 to 2.9 fF more extracted wiring than at 7cc908a
(MIP 13.13 fF against 10.25 fF), from the longer load pieces and from the
tracks that now run out to the fourth piece. To find which part costs the
point, we ran that one point alone. The deck is the bench's own run.sp from
/tmp/loads/div_tt, cut to phase 1 at band 7 (trim off, then on), with the
divider's netlist swapped:

.. list-table::
   :header-rows: 1

   * - Divider netlist
     - Counts
     - Drift, lag
   * - extraction of 7cc908a
     - 4 4 4
     - 0.0128, 0.223
   * - extraction of 3e7dc66
     - 4 4 5
     -
   * - 7cc908a, its four loads swapped for the eight 11.55 um pieces
     - 4 4 4
     - 0.0130, 0.223
   * - the same, with 1 fF more from each mid node to VSS
     - 4 4 4
     - 0.0131, 0.223
   * - the same, with 2 fF more
     - 4 4 5
     -
   * - 3e7dc66, with the MIP to MIN coupling cut to 7cc908a's 2.16 fF
     - 4 4 5
     -
   * - extraction of 66101ff (MIN track as long as the MIP track)
     - 4 4 5
     -
   * - scratch layout, loads next to the centre line and the DAC mirrors
       outside them (mid nodes 12.10 to 12.38 fF)
     - 4 4 5
     -

So the pieces themselves cost the point nothing in the benches' models, and
1 to 2 fF more a mid node decides it. In every failing case the counts were
4 4 5: I and Q divided, and CKI counted one edge too many. The waveforms of
the same point at ss showed CKI's delay still settling when the count window
opened, with its first edge on the window's start, and the capacitance on
the mid nodes moves that edge. The div bench now counts CKI over a window
anchored on its own edges, and with it the split loads of d4a7ee2 give
search_code_fails 0 at tt and ss (cmldiv-div-bench-cki-window.rst). The
split loads stay.
