Model: jitter at ff, N = 8
==========================

The model bench at ff (clean tree at b0a09b6) gave 55.1 ps of jitter at N = 8, against the 50 ps
row. The MASH alone took 51.5 ps of it (tracking 15.6, ring 10.6, bias 4.5, pump 2.3 ps), because
the loop's bandwidth there was 1.055 MHz, above the 0.8 to 1.0 MHz window that the jitter budget
needs. The other ratios sat at 0.934 to 0.981 MHz and 34 to 48 ps.

At ff, 0.8 GHz lies at the bottom of band 0 (0.791 GHz at VREF_LO), and the band's gain falls
across the window, from 238 MHz/V at the lock point to 214 MHz/V near VREF_HI (227 MHz/V on average). The
calibration takes K from the two counts at VREF_LO and VREF_HI, which is the band's mean gain, and
picks ICP 3 for it, so the local gain at the lock sets fc about 5% above what the rule aimed at,
and the 6% step of the ICP trim adds to that.

Nothing in the model was changed for this. The ICP rule now aims 5% under the design point
(TARGET 42025 in rtl/icp_rule.sv) and carries the pump's new law of 9.4 + 1.6 uA a code, and the
ring's bands now step by equal ratios. With both, the model bench at ff (clean copy of 9488490)
picked ICP 2 at N = 8 and 3 above it, fc ran from 0.905 to 0.979 MHz and the worst jitter was
47.8 ps (N = 9), so the row is met there. At tt fc ran from 0.851 to 0.916 MHz.

With the larger band-0 capacitor
--------------------------------

The band plan of c315616 (doc/design_notes/ring-window-mismatch.rst) lowers band 0 by about 2.5%
at ff, so 0.8 GHz now locks in the middle of band 0, and the band's chord gain there reads 218
instead of 229 MHz/V. The rule then picked ICP 3 instead of 2 at N = 8, fc rose from 0.902 to
0.974 MHz and the jitter there from 46.5 to 50.5 ps (MASH 47.2 ps), 0.5 ps over the row. The other
ratios stayed between 41.7 and 48.5 ps.

The rule now aims at 40800 (92% of the design point) instead of 42025. The two examples of the
logic description keep their codes. The model bench on the tree of f87328d with the new target gives:

========== ================= ============= ============ ============================
Corner     fc over N (MHz)   Phase margin  Jitter, worst Before, same tree, 42025
========== ================= ============= ============ ============================
tt         0.824 to 0.883    61.4 deg      39.6 ps      39.6 ps
ss         0.792 to 0.824    61.2 deg      39.6 ps      39.6 ps
ff         0.862 to 0.966    60.1 deg      44.4 ps      50.5 ps (N = 8)
========== ================= ============= ============ ============================

At ff the rule now picks ICP 2 for N = 8 to 10 and 3 for N = 11 and 12. The lowest bandwidth, 0.792
MHz at ss, keeps 5.6% of margin over the 0.75 MHz row. Runs: ``signoff sim signoff/biequad.toml model``
at ff with targets 40800 and 40000, then at tt and ss with 40800, and the same command at ff on the
old target and on the tree of 73d75ba (46.5 ps at N = 8), all on copies of the tree of f87328d.
