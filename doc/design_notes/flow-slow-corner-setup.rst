Flow: setup at the slow corner
==============================

The logic routed with no violation through the stock flow and met hold at both corners and setup at
the fast corner from its first runs, but it missed setup at the slow corner (ss at 1.60 V and 100 C,
with the 5% derate).
In the first run of the flow bench (stock synthesis, 40% utilisation, working tree on 3ca4a93 with
the FB-domain RTL before its commit) the worst slack was -3.58 ns in the FB domain, from the profile's
``slope`` through its product to ``offset``. The flow's own final report gave -2.40 ns in the REF
domain, from the band search's counts to its weighted comparison.

Three pieces of logic do too much in one cycle:

* the triangle profile forms ``offset <= slope * coefficient``, a 12 by 11 bit product, in one FB
  cycle,
* the MASH's second stage adds the two residues, compares the sum with 3·2^24, and adds the dither to
  the integer part into ``ratio``, all in one FB cycle, and
* the band search loads ``count_high`` on the last COUNT cycle and judges the code on the next REF
  edge, through two 14 by 9 bit products and their comparison.

At ss and 1.60 V the kit's full adder takes 0.7 to 1.3 ns, and FB leaves about 7.5 ns after the
clock-to-Q and setup times.

We tried three changes to the flow. "Bench" figures come from the flow bench on the routed design.
"After the tree" figures come from one openroad session at ss after the post-CTS repair, with
placement parasitics and the same SDC.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Setup into FB (ns)
     - Setup into REF (ns)
     - Judged
   * - first
     - none
     - -3.58
     - -2.40
     - bench, flow report
   * - 1
     - Booth multipliers (``SYNTH_ARGS = -booth``)
     - -2.51
     - not printed
     - bench
   * - 2
     - operators synthesised in several architectures and swapped by the resizer
       (``SWAP_ARITH_OPERATORS``, ``OPENROAD_HIERARCHICAL``)
     - -1.06
     - +0.28
     - after the tree
   * - 3
     - 2 with Booth multipliers and without the kit's full adder cells
     - -0.09
     - +0.15
     - after the tree
   * - kept
     - 1 at 30% utilisation
     - -2.45
     - -0.71
     - bench

Runs 2 and 3 cannot be signed off as they stand. The routed design of run 2 keeps the operators as
module instances, and its extracted parasitics leave at least 899 drivers with loads unannotated, so
the bench refuses it. ABC also aborted in its own check of its mapping (an assertion in ``&verify``),
after it had written the mapping, on 41 modules in the synthesis of run 2 and on the top module in
run 3, so those netlists were never checked. Without the kit's full adder cells in a flat flow the
MASH's first adder became a chain of 21 ``maj3`` cells (-8.2 ns after the tree). We kept run 1 with the
floorplan at 30%, which routes in about 40% less time.

In the kept run (``make flow``, tree of 0992709) 45 endpoints miss at the slow corner:

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Endpoints
     - Worst slack (ns)
   * - ``mash.residue_first``
     - ``mash.ratio``
     - 4
     - -2.45
   * - ``profile.coefficient``
     - ``profile.offset``
     - 12
     - -2.14
   * - ``mash.residue_first``
     - ``mash.residue_second``, ``mash.carry_second_seen``
     - 3
     - -0.73
   * - ``bands.count_high``
     - ``bands.best_band``, ``best_error``, ``best_difference``
     - 26
     - -0.71

None of the three closed it in the flow.

Closing it
----------

We then took one more cycle in each place in the RTL: the profile's product over two FB cycles, the
MASH's second stage on a registered copy of the first stage's residue with its output added from
registered carries, and the band search's comparison in a REF cycle of its own. Routed with the kept
settings this gave -2.65 ns into FB (``coefficient`` to ``product_high``, a 12 by 5 bit product whose
final adder is a ripple of full adder cells) and -0.49 ns into REF. At 1.60 V the kit's adders are
too slow for FB's 9 ns whatever the pipeline.

The profile and the MASH do not need 9 ns, though. They move only in the run state, which the logic
enters from a passed lock trial, and in lock FB's shortest cycle is ratio 6 of 400 MHz, 15 ns. FB
reaches 9 ns only in the band search, where the profile stands at the top of its triangle and the
MASH is held clear. We kept the RTL of the profile and the MASH as it was and made three changes:

* The constraints give the paths that start in the spread datapath (the profile's slope,
  coefficient, offset and fraction, the MASH's residues and carries) 15 ns, and the path from N and
  DEPTH into the slope as well, each with its reason.
* While the profile is quiet its floor split hands RATIO the bare N and ignores the product, so a
  product still settling after an N or DEPTH write during calibration can never reach the MMD.
  In normal operation the product is zero there anyway, and the RATIO words of the cosim wrapper came
  out identical, bit for bit, over 6,000 FB cycles at N = 8 and 12.
* The band search judges a code over three REF cycles: the difference and the error, their two
  products, and the comparison. The search takes two REF cycles more a band code, 40 ns against
  about 90 us, and the logic bench passed all 26 cases with it.

With these ``make flow`` gave no routing violation, 1.618 ns of setup slack (slow, ``mash.ratio`` to
RATIO under its bound) and 0.111 ns of hold slack (fast), with 3.135 ns into REF at the slow corner.
A first run without the bound on the slope missed by 0.279 ns from ``depth_word`` into ``slope``, a
4 by 8 bit product, which the second item above covers.
