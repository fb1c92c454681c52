Divider layout: the band search's code at the top of band 7
===========================================================

The first extracted divider lost one point of the band search's map. The
div bench at tt (`signoff sim signoff/cmldiv.toml div --corner tt`) ran code
4 at the ring's band tops and bottoms, and at the top of band 7 with the trim
on (1.476 GHz) the run counted 4 4 5 (IP-IN, QP-QN and CKI), where the
schematic had counted 4 4 4 at 1.485 GHz. The extra edge was CKI's, on the
boundary of the count window, and I and Q divided
(cmldiv-div-bench-cki-window.rst). So search_code_fails went from 0 to
1, which the div_search_code row of signoff/biequad.toml does not allow. The
other figures hardly moved.

.. list-table::
   :header-rows: 1

   * - Run
     - flo_ghz
     - fhi_ghz
     - search_code_fails
     - fallback_flo_ghz
     - fallback_fhi_ghz
     - cin_ff
   * - schematic with estimated wire loads (signoff/cmldiv.toml div with --schematic, 24bd557)
     - 0.6022
     - 1.4537
     - 0
     - 0.7048
     - 1.2013
     - 19.11
   * - extracted, f2ca542
     - 0.6015
     - 1.4529
     - 1
     - 0.7048
     - 1.2023
     - 23.12
   * - extracted, 2335543
     - 0.6015
     - 1.4530
     - 1
     - 0.7048
     - 1.2021
     - 22.62
   * - extracted, d15d597
     - 0.6016
     - 1.4531
     - 0
     - 0.7048
     - 1.2021
     - 22.07
   * - extracted, a1bed9b
     - 0.6017
     - 1.4531
     - 0
     - 0.7047
     - 1.2019
     - 21.82
   * - extracted, 7cc908a (row-end dummies)
     - 0.6017
     - 1.4531
     - 0
     - 0.7047
     - 1.2019
     - 21.83
   * - extracted, 3e7dc66 (split loads)
     - 0.6017
     - 1.4531
     - 1
     - 0.7048
     - 1.2021
     - 21.78

The extraction of f2ca542 gave 15.8 fF on IP, 18.9 fF on GCKP and 26 fF on
TI against the 3 to 5 fF a node of the schematic, with adjacent tracks of
the same pair (IP beside IN, GCKP beside GCKN) and the clock tracks running
out to bias resistors beyond the supply straps. We kept each pair's tracks a
slot apart, narrowed the tracks, moved the clock capacitors next to the
clock rows (2335543), and put the hold devices and the hold clock devices
next to the centre line, which shortens the clock tracks (d15d597). From
d15d597 code 4 divides at the top of band 7 again (1.478 GHz, counts 4 4
4). At a1bed9b and 7cc908a that point shows a drift of 0.0128 and a lag of
0.223 against 0.0112 and 0.229 on the schematic, so the margin there is
still thinner than on the schematic. Only tt was run.

With the loads split into parallel pieces (3e7dc66, run in /tmp/loads/div_tt)
the point is lost again, see cmldiv-layout-split-loads-speed.rst.
