Ring: eight bands did not cover the calibration window
======================================================

The band search counts at VREF_LO and VREF_HI, so a band code is only of use
between those levels. The row ``window_overlap`` asks that adjacent band codes
overlap by at least 0.5% between VREF_LO + 60 mV and VREF_HI - 60 mV, from
0.796 to 1.2 GHz at every corner (the design review, R17 and R23), and
``window_margin`` asks that every lock frequency (N = 8 to 12 and the spread's
bottom) sits at least 60 mV inside the window in its best code. The eight
capacitor bands alone met both rows only at ff. A one-bit coarse trim of the
tail current, the low bit of a four-bit band code, now splits every band step
in two, and both rows are met at tt, ss and ff.

Why eight bands fall short
--------------------------

A band covers its inner window with a frequency ratio of about
exp(K/f x W), where K/f is the ring's gain per unit frequency and W the inner
window (0.42 V at tt, 0.39 V at ss). The bench gives K/f of 0.20 to 0.23 per
volt at tt, 0.16 to 0.18 at ss and 0.24 to 0.27 at ff, so a band spans about
9.5% at tt, 6.5% at ss and 12% at ff.

The same band runs about 1.46 times faster at ff than at ss, so the eight
bands together must span about 1.5075 x 1.46 = 2.2 to 1, which takes steps of
about 10.7% from band to band. With 6.5% spans, ss keeps gaps of about 4%
whatever the band plan. Closing them with K alone would need K/f near 0.3 per
volt at ss. The pump's trim DAC (9.4 uA plus 1.6 uA a code) holds fc for K/f
between about 0.13 and 0.32 per volt with two codes to spare, and a larger
control share raises K/f at every corner together, so ff would leave that
range first. Less corner spread would help, but the spread follows the MIM
capacitors and the bias resistor, which move together at the corners.

Coarse trim
-----------

TRIM switches a third branch onto each stage's tail. It copies 10.7% of both
tail parts, so the whole tail current grows by that share and the ring runs
about 5.4% faster, half a band step. Because the control part grows with the
fixed part, K/f stays nearly where it was and the trim code spans as much of
the window as its band. The switch sits on the drain side, so the filtered
IB node (ibf) never sees it toggle, and the branch takes its current from ibf
and nctl like the tail it copies. The capacitor bands are unchanged.

============ ======================== ==========================================
Device       Size                     Reason
============ ======================== ==========================================
Xtrim_fix    nfet_01v8, W=9.8 L=1     10.7% of Xtail_fix (W=92), gate on ibf
Xtrim_ctl    nfet_01v8, W=1.43 L=1    10.7% of Xtail_ctl (W=13.4), gate on nctl
Xtrim_switch nfet_01v8, W=2 L=0.15    drain-side switch, about 30 mV at 62 uA
============ ======================== ==========================================

The figures below are from ``signoff sim signoff/biequad.toml ring`` on
commit ecd6eec, with IB_RING from the bias block and TRIM driven by a kit
buffer. The trim step is the frequency ratio of a trim code to its band at
the two window points, over all eight bands. The K change is that of the
chord between the window points.

=================================== ======= ======= =======
Figure                              tt      ss      ff
=================================== ======= ======= =======
window_overlap (%)                  +3.57   +1.19   +6.19
window_margin (mV)                  167.3   179.0   107.1
trim step (%)                       5.0-5.9 4.9-5.8 5.0-5.8
K change with the trim on (%)       +3.8    +3.1    +4.3
ring power added by the trim (mW)   0.33    0.32    0.37
=================================== ======= ======= =======

Every code starts and ends above the one below it at every corner. At ss the
least overlaps are 1.19% between a band and its trim code and 1.21% between
a trim code and the next band, so the trim is close to the middle of the band
step there. At ff the margin is set by 0.796 GHz, which locks code 0 at
0.769 V, 107 mV above VREF_LO, as it did without the trim.

The sixteen codes at the window points, in GHz (VREF_LO + 60 mV and
VREF_HI - 60 mV are 0.690 and 1.110 V at tt, 0.659 and 1.052 V at ss, 0.722
and 1.169 V at ff):

==== =============== =============== ===============
Code tt              ss              ff
==== =============== =============== ===============
0    0.6369 - 0.7003 0.5296 - 0.5677 0.7850 - 0.8844
1    0.6746 - 0.7405 0.5606 - 0.5998 0.8309 - 0.9345
2    0.7066 - 0.7764 0.5902 - 0.6322 0.8664 - 0.9751
3    0.7482 - 0.8205 0.6244 - 0.6678 0.9168 - 1.0299
4    0.7839 - 0.8604 0.6578 - 0.7042 0.9558 - 1.0743
5    0.8296 - 0.9089 0.6957 - 0.7434 1.0108 - 1.1341
6    0.8692 - 0.9530 0.7332 - 0.7842 1.0533 - 1.1822
7    0.9193 - 1.0059 0.7748 - 0.8273 1.1133 - 1.2472
8    0.9629 - 1.0542 0.8166 - 0.8726 1.1592 - 1.2990
9    1.0175 - 1.1118 0.8622 - 0.9196 1.2242 - 1.3693
10   1.0648 - 1.1640 0.9082 - 0.9693 1.2731 - 1.4243
11   1.1239 - 1.2261 0.9579 - 1.0203 1.3433 - 1.4999
12   1.1750 - 1.2822 1.0081 - 1.0743 1.3949 - 1.5578
13   1.2384 - 1.3486 1.0615 - 1.1291 1.4700 - 1.6384
14   1.2924 - 1.4075 1.1153 - 1.1866 1.5233 - 1.6979
15   1.3594 - 1.4776 1.1721 - 1.2445 1.6027 - 1.7829
==== =============== =============== ===============

The ring bench measures the trim codes at the two window points only, which
is all the window rows need, and reads a trim code's lock voltage off the
chord between them. The chord is exact at the window points, where the
margin is judged. The capacitor bands keep their full sweep, so ring_low,
ring_high, ring_overlap and the gain figures keep their meaning with the trim
off.

Attempts
--------

Every figure here is ``ring.window_overlap_pct`` with IB_RING from the bias
block. Full runs are ``signoff sim signoff/biequad.toml ring`` on the tree
named. Short runs are scratch copies of the bench and the ring with only the
window points (and, for the trim, VREF_MID) of every code, which agree with
the full bench within 0.1%.

============================================== ===== ===== =====
Ring, run                                      tt    ss    ff
============================================== ===== ===== =====
binary capacitors, full, tree e563747          -3.00 -6.84 -1.37
binary, 11.7 uA at ss and 9.15 uA at ff        n/a   -7.30 +3.33
thermometer, equal steps, full, 0e0be18        -1.04 -3.97 +1.97
larger steps in bands 0 to 2, short            -1.95 -3.65 +1.05
larger bottom steps, 3% more tail, short       -2.21 -4.11 -0.25
0.9 uA more into IB_RING for TRIM, short       +2.49 -0.53 +5.32
trim of the fixed tail only, 12%, short        +3.26 +0.83 +5.97
trim of both tail parts, 9%, short             n/a   +0.37 n/a
trim of both tail parts, 10%, short            +3.92 +0.86 n/a
trim of both tail parts, 10.7%, full, ecd6eec  +3.57 +1.19 +6.19
============================================== ===== ===== =====

The second row is a short run on a scratch copy of the bias block whose
IB_RING mirror was replaced by an ideal current, standing for a bias current
that rises faster with temperature. We first built a second core in weak
inversion (n kT/q ln 8 over a ``res_high_po`` resistor) for IB_RING. It gave
9.79, 10.65 and 9.69 uA at tt, ss and ff against the beta multiplier's 10.03,
10.68 and 9.84 uA, because the resistor's positive temperature coefficient
takes back most of the rise, so it was dropped. A core of the same kind over
an n+ diffusion resistor later came back for the crossing corners
(ring-crossing-corners.rst). The ideal current of the second
row then showed that more current at ss does not help there, because it
lowers K/f further.

The binary capacitors stepped 8% between the lowest bands and 13% between the
highest, and ss uses the highest bands. The ring switches seven capacitors
(73 down to 40 fF a side) from a thermometer decoder of B[2:0], so the bands
step by equal ratios. Moving step size between the upper and lower bands only
trades tt against ss.

The sixth row emulated the trim with a larger IB_RING (4.1% a band). A trim
of the fixed tail alone (W=11 beside Xtail_fix) lowered K/f by 10% in the trim
codes, and its step was 6.1% at the bottom of the window but 5.4% at the top,
because the fixed share of the tail falls as VCTRL rises. The gap from a band
to its trim code and the gap from the trim code to the next band could then
not both be small, and ss stopped at 0.83%. Copying both tail parts keeps the
step even across the window, and 10.7% sets it near the middle of the band
step at ss.
