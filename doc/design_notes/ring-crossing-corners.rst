Ring and bias at the crossing corners
=====================================

The locked corners pair slow devices with high resistors and capacitors, heat
and low supply, and fast devices with the opposite. The specification's ranges
allow other pairings, so ``make crossings-ring`` runs the ring bench and the
bias bench once at four of them, in a configuration under
build/crossings-ring that includes ours and adds the corners.

=========== ======= ===== ======= =========================
Corner      Devices VDD   Temp    Resistors and capacitors
=========== ======= ===== ======= =========================
ss_cold     ss      1.71  -40 C   high
ff_hot      ff      1.71  125 C   low
ss_low_rc   ss      1.71  125 C   low
ff_high_rc  ff      1.89  -40 C   high
=========== ======= ===== ======= =========================

Bias block
----------

The bias block starts at every crossing (``started = 1``, every output back
above half its operating point after the supply ramp and after power-down),
and the preset levels stay at 0.350, 0.500 and 0.650 of VDD. IB_DIV and IB_BUF
follow the beta multiplier's 1/R squared law and its temperature rise, so they
run 7.55 uA at ss_cold, 14.14 uA at ff_hot, 17.15 uA at ss_low_rc and 6.65 uA
at ff_high_rc, against 10.03 uA at tt. The passives crossings are the widest,
because a low resistor raises the current while low capacitors speed the ring
up as well. Since commit 789f05f IB_RING comes from its own weak-inversion core
(bias-ring-core.rst), which follows 1/R, and runs 8.41, 12.07, 13.03 and
7.93 uA at the four crossings and 10.02 uA at tt.

Ring
----

With the binary band capacitors (tree e563747) the ring missed two of its own
rows at ss_low_rc: the slowest band started at 0.807 GHz (ring_low asks for
0.8 at most) and adjacent bands overlapped by only 9.2% (ring_overlap asks for
10). The thermometer bands of tree 0e0be18 (ring-window-coverage.rst) mend
both, and every ring row of the capacitor bands holds at every crossing. The
coarse trim of commit ecd6eec adds the sixteen band codes, which the window
figures now judge, and the ring's own reference of commit 789f05f brings the
window rows in at ss_low_rc.

The figures below are from ``signoff sim benches/crossings.toml ring`` at each
corner on commit 789f05f, which is what ``make crossings-ring`` runs.

=========== ======== ======== ======= ======== ======== ====== ====== =====
Corner      ring_low ring_hi  overlap window   margin   swing  K      power
            (GHz)    (GHz)    (%)     (%)      (mV)     (mV)   (%)    (mW)
=========== ======== ======== ======= ======== ======== ====== ====== =====
ss_cold     0.608    1.575    44.3    +3.13    136.2    140    5.8    2.83
ff_hot      0.658    1.452    49.9    +1.88    156.2    210    4.7    4.10
ss_low_rc   0.678    1.407    44.5    +1.39    110.3    233    6.0    4.36
ff_high_rc  0.529    1.551    52.1    +5.25    170.2    163    6.6    3.07
=========== ======== ======== ======= ======== ======== ====== ====== =====

The columns are ring.fmin_ghz, ring.fmax_ghz, ring.overlap_pct,
ring.window_overlap_pct, ring.window_margin_mv, ring.swing_mv,
ring.k_spread_pct and ring.power_mw. The trim steps 4.4 to 6.1% there. With
IB_RING from the beta multiplier (``make crossings-ring`` on commit ecd6eec)
the same columns read:

=========== ======== ======== ======= ======== ======== ====== ====== =====
Corner      ring_low ring_hi  overlap window   margin   swing  K      power
            (GHz)    (GHz)    (%)     (%)      (mV)     (mV)   (%)    (mW)
=========== ======== ======== ======= ======== ======== ====== ====== =====
ss_cold     0.569    1.518    50.5    +4.31    160.6    134    5.9    2.62
ff_hot      0.718    1.536    41.7    +0.98    110.4    226    4.1    4.61
ss_low_rc   0.787    1.548    24.7    -1.74    -81.2    259    9.1    5.37
ff_high_rc  0.474    1.463    59.7    +6.96    190.3    153    7.3    2.73
=========== ======== ======== ======= ======== ======== ====== ====== =====

With the eight capacitor bands alone (tree 0e0be18) the window figures were
-0.98 and 160.3 at ss_cold, -2.88 and 25.5 at ff_hot, -3.78 and -79.2 at
ss_low_rc and +1.14 and 106.7 at ff_high_rc.

The window at ss_low_rc
-----------------------

At ss_low_rc the ring ran too fast at the bottom of the window. IB_RING ran
17.15 uA there, and with low capacitors band code 0 already ran 0.810 GHz at
VREF_LO + 60 mV, so 0.796 GHz (N = 8 at the spread's bottom) locked code 0 at
0.518 V, 81 mV under VREF_LO. A trim that only raises the frequency cannot
reach it. The same corner had the smallest K/f, because the fixed, IB-mirrored
part of the tail was largest there, so a code spanned only 5.2% of the inner
window against band steps of 9.4%, and a band and its trim code overlapped by
only 0.05 to 0.22%.

The window is tight at both ends of the locked corners, at ss on top (code
15 reaches 1.245 GHz) and at ff at the bottom (code 0 starts at 0.785 GHz),
so shifting the bands cannot help. The ring's spread over the corners has to
shrink instead. The kit moves resistors and capacitors together, and low
capacitors already make the ring faster, so a bias current that rises as 1/R
squared doubles the passives' part of the spread. An ideal 14.1 uA in place
of IB_RING at ss_low_rc (scratch copy of the bias block) gave +0.93% and
96.8 mV, because code 0 then started at 0.736 GHz and spanned 6.5% of the
inner window instead of 5.2%.

IB_RING now comes from a weak-inversion core over an n+ diffusion resistor
(bias-ring-core.rst). At the locked corners it runs within 1.1% of the beta
multiplier, and at ss_low_rc it runs 13.03 uA. Code 0 there spans 0.705 to
0.755 GHz (7.1%) over the inner window, and the least overlap of adjacent
codes is 1.39%. The lock points of 0.8, 1.0 and 1.2 GHz sit 253, 242 and 185 mV inside
the window.

Every figure here is from the ring bench with IB_RING from the bias block
unless named otherwise.

=============================================== ======== ========
Attempt at ss_low_rc, run                       window   margin
                                                (%)      (mV)
=============================================== ======== ========
thermometer bands, 0e0be18                      -3.78    -79.2
coarse trim, ecd6eec                            -1.74    -81.2
coarse trim, rerun on 19127e8                   -1.75    -81.9
ideal 14.1 uA into IB_RING, scratch             +0.93    96.8
weak-inversion core for IB_RING, 789f05f        +1.39    110.3
=============================================== ======== ========

The locked corners keep every ring row with the new core (``signoff sim
signoff/biequad.toml ring`` on 789f05f).

=================== ======== ======== ========
Figure              tt       ss       ff
=================== ======== ======== ========
IB_RING (uA)        10.02    10.70    9.73
ring_low (GHz)      0.600    0.509    0.721
ring_high (GHz)     1.479    1.245    1.773
ring_overlap (%)    52.0     33.2     63.4
window_overlap (%)  +3.58    +1.18    +6.30
window_margin (mV)  165.6    173.2    124.6
=================== ======== ======== ========

With the beta multiplier they read +3.57, +1.19 and +6.19% and 167.3, 179.0
and 107.1 mV (ecd6eec). The model bench on 789f05f still meets bw, pm and
jitter at tt, ss and ff (bias-ring-core.rst gives its figures).

Still open
----------

The gain spread over VREF_MID plus or minus 0.25 V exceeds its 5% design
target at ss_cold (5.8%), ss_low_rc (6.0%) and ff_high_rc (6.6%), where the
control mirror bends at the low end of the window. The swing falls to 140 mV
a side at ss_cold, which the divider must still follow. The sign-off
configuration cannot hold the passives crossings, because the locked corners
tie process and passives together and a corner added there would run every
row at it. benches/crossings.toml adds the four corners instead, and ``make
crossings-ring`` judges the ring's rows at each of them.
