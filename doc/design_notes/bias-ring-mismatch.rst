Bias: IB_RING mismatch
======================

The ring's window rows are judged without mismatch, but IB_RING spread 5.96% (one sigma) over the
kit's mismatch at tt, and a ring that runs 1% faster or slower moves every band code by about half
of that (ib_sens_mhz_per_ua, ring bench). At ff band code 0 only just reaches down to the 0.796 GHz
that N = 8 needs at the bottom of the spread, and at ss band code 15 only just reaches 1.2 GHz, so
the spread of IB_RING alone would leave dies that cannot calibrate (design review, R40 and R44). We
cut IB_RING's mismatch in the bias block, where it comes from.

Where the spread came from
--------------------------

The bias bench reads IB_RING through its own test mirror (``xtring``, 2/1 um), whose offset is in
the 5.96% but is not seen by the ring, whose tails are far larger. We split the spread by running the
bias bench's operating point on the 30 samples of a mismatch run (seeds 1 to 30, tt) with every
device's mismatch but one taken out (mult = 1e12 on the others in a scratch copy of the run's
netlist). The shares add in squares to within the scatter of 30 samples.

============================== ============= ============== ==============
Device                         Kind          Share, f3a0722 Share, 6847f0a
============================== ============= ============== ==============
xrp3, core PMOS diode          pfet_01v8_lvt 4.14%          1.46%
xrp4, core PMOS mirror         pfet_01v8_lvt 1.16%          0.41%
xpring, output mirror          pfet_01v8_lvt 1.23%          0.43%
IB_RING diode                  nfet_01v8     2.10%          0.73%
xrn1, weak-inversion device    nfet_01v8     0.88%          0.90%
xtring, bench's test mirror    nfet_01v8     2.69%          2.72%
all but xtring                               4.50%          1.96%
all, as the bench reads it                   5.96%          2.91%
============================== ============= ============== ==============

Most of it was ``xrp3``. Its offset reaches IB_RING twice, once through the 1:1 ratio of the core,
which the loop divides by ln 8, and once directly through ``xpring``, which copies its gate.

Fix
---

Every device in the table above the bench's own is nine times its old area at the same W/L, so the
area law (Pelgrom, sigma of the threshold as 1/sqrt(W L)) predicts a third of each share. The
devices came out at 1/2.83 to 1/2.88 of their old shares, and IB_RING as the ring sees it at 1.96%.

============ =================================== ===================================
Device       Before                              After
============ =================================== ===================================
xrp3, xrp4   pfet_01v8_lvt, W=2.5 L=2            W=7.5 L=6
xpring       pfet_01v8_lvt, W=10 L=2, nf=4       W=30 L=6, nf=4
IB_RING      nfet_01v8, W=2 L=1                  three nfet_01v8 in series, W=6.28 L=1
diode
============ =================================== ===================================

The diode must keep L = 1 um, because the ring's tails (Xtail_fix, W = 92 L = 1) copy it. A single
W = 6 L = 3 diode gave 6.27 uA at tt instead of 9.82 uA, and one scaled to 10 uA at tt (W = 3.75
L = 3) gave 14.80 uA at ff, 1.71 V and 125 C (ff_hot), 23% above the old 12.07 uA. The stack of
three L = 1 um devices follows the tails far more closely. Its upper devices sit above VSS, and the
body effect raises their threshold, so W = 6 read 10.54 uA and W = 6.28 brings it to 10.03 uA at
tt. The longer PMOS devices alone lowered IB_RING by 2.0% at tt, and W = 6.28 takes that back too.

Figures
-------

Bias bench (``signoff sim benches/crossings.toml bias``) before, on f3a0722, and after, on
e024b7a. Every run gave ``started = 1``, ``stopped = 1`` and ``released = 1``, and IREF_CP,
IB_DIV, IB_BUF and the three preset levels are unchanged.

=========== ======= ======= ========= ========= ========== ========== ========= =========
Corner      IB_RING IB_RING Power     Power     Start node Start node pd_ratio  pd_ratio
            before  after   before    after     before     after      before    after
            (uA)    (uA)    (mW)      (mW)      (mV)       (mV)
=========== ======= ======= ========= ========= ========== ========== ========= =========
tt          10.017  10.026  0.1491    0.1486    38.9       38.9       2.3e-5    5.6e-5
ss          10.700  10.652  0.1396    0.1390    31.8       31.8       1.8e-4    1.8e-4
ff          9.735   9.827   0.1658    0.1653    50.0       50.0       1.9e-5    5.7e-5
=========== ======= ======= ========= ========= ========== ========== ========= =========

The bias bench at ff did not finish on the new devices until its transient got a step limit
(bias-ring-mismatch-bench-step.rst). A power-down switch on the ring core's source node has since
taken the limit's place (bias-ring-power-down-edge.rst).

At the crossings of the specified ranges the stack does not follow the tails as closely as the old
diode did, and IB_RING moves with temperature by up to 7% more than before.

=========== ======= =======
Corner      before  after
            (uA)    (uA)
=========== ======= =======
ss_cold     8.41    7.81
ff_hot      12.07   12.56
ss_low_rc   13.03   12.99
ff_high_rc  7.93    7.94
=========== ======= =======

At ff_high_rc the bias bench stalled on the power-down edge, with the step limit too, until the
ring core's source node got its power-down switch. Its 7.94 uA is from the tree of 9688008
(bias-ring-power-down-edge.rst).

With the PMOS devices changed and the old 2/1 um diode (scratch copy), IB_RING read 8.26 uA at
ss_cold and 11.72 uA at ff_hot, 2 to 3% under the old values at every corner, and 2.71% one sigma
at tt. The ring bench has not been run at the crossings with the new bias block.

The ring bench at tt (``signoff sim signoff/biequad.toml ring``, tree of 6847f0a) gave
window_overlap 3.563% and window_margin 167.7 mV, against 3.57% and 167.3 mV on ecd6eec
(ring-window-coverage.rst), and 3.598 mW of ring power.
