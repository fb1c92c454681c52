Bias: a weak-inversion core for IB_RING
=======================================

IB_RING has its own reference core in the bias block. It is a self-biased pair in weak
inversion, ``xrn1`` and ``xrn2`` (eight times as wide, with the resistor in its source) under a
1:1 PMOS mirror, so the core current is n kT/q ln 8 over the resistor. Each branch runs about
2.5 uA at tt, and ``xpring`` copies it four times into the output diode. IB_DIV, IB_BUF and
IREF_CP stay on the beta multiplier, because the divider, the buffers and the pump are fitted to
them.

The beta multiplier's current goes as 1/R squared. The kit moves resistors and capacitors
together at every corner, and low capacitors already speed the ring up, so at ss devices with low
R and C (125 C, 1.71 V) the ring ran too fast for the bottom of the calibration window
(ring-crossing-corners.rst). The new core goes as 1/R, and its resistor is an n+ diffusion
(``res_generic_nd``, W = 1 um, L = 255 um, about 30 kOhm at tt), which spreads less than the
``res_high_po`` of the beta multiplier. In the kit at 125 C the high and low resistor corners
differ by a factor 1.22 for the diffusion and 1.33 for the poly. The diffusion's temperature
coefficient (about 0.15% per kelvin) also takes back part of the kT/q rise, so at the locked
corners IB_RING stays where the beta multiplier had it.

Devices
-------

============ ============================= =============================================
Device       Size                          Reason
============ ============================= =============================================
xrn1         nfet_01v8, W=20 L=1, nf=2     weak inversion at 2.5 uA
xrn2         nfet_01v8, W=160 L=1, nf=16   eight times xrn1, so ln 8
xrr          res_generic_nd, W=1 L=255     10.0 uA out at tt
xrp3, xrp4   pfet_01v8_lvt, W=2.5 L=2      the beta multiplier's mirror length
xpring       pfet_01v8_lvt, W=10 L=2, nf=4 four core units
xrsup1, 2    pfet_01v8, W=0.42 L=8, series weak pull-up, off in power-down
xrsense      nfet_01v8, W=20 L=1, nf=2     as wide as xrn1, see below
xrkick       nfet_01v8, W=1 L=0.5          pulls the PMOS gates down to start the core
============ ============================= =============================================

The start-up works like the beta multiplier's, but rn sits only about 0.5 V above VSS in weak
inversion. With the beta multiplier's start-up (one pull-up and a sense device of W = 1 um) the
pull-up won and left the kick on, and IB_RING ran 104 uA at tt. With a single 8 um pull-up and the wide sense device, the start node
still sat at 484 mV at ff with high R and C (-40 C, 1.89 V), where the kick added 0.45% to IB_RING.
Two pull-ups in series leave it at 24 to 77 mV at every corner. Power-down pulls rp to VDD and rn
and the start node to VSS, as in the beta multiplier.

Figures
-------

Bias bench (``signoff sim benches/crossings.toml bias``) on commit 789f05f, against the beta
multiplier on 7f4fdf7. Every run gave ``started = 1``, ``stopped = 1`` and ``released = 1``.

=========== ========= ============= ============= ===========
Corner      IB_RING   IB_RING, beta Bias power    Start node
            (uA)      (uA)          (mW)          (mV)
=========== ========= ============= ============= ===========
tt          10.02     10.03         0.149         38.9
ss          10.70     10.68         0.140         31.8
ff          9.73      9.84          0.166         50.0
ss_cold     8.41      7.55          0.114         32.8
ff_hot      12.07     14.14         0.177         31.8
ss_low_rc   13.03     17.15         0.203         23.5
ff_high_rc  7.93      6.65          0.122         77.2
=========== ========= ============= ============= ===========

The core adds about 10 uW at tt (0.139 to 0.149 mW). A DC sweep of VDD from 1.6 to 2.0 V at tt moves
IB_RING from 9.75 to 10.27 uA, 1.3% for every 100 mV, against 1.6% for the beta multiplier's
outputs.

The bias bench now also requires every output under 2% of its operating point late in the
power-down pulse (``stopped``) and both start nodes under 0.2 V after the wake-up (``released``).
With the kick's gate tied to VSS in a scratch copy, ``started`` and ``released`` read 0 at tt, ss
with -40 C and ff. The readings are means over the last 0.9 us of each phase, because with trap
the test sources' currents alternate by about 1% from step to step once the weak-inversion core
has settled, and a single point gave ``wake_ratio = 0.987`` at ss_low_rc.

Noise
-----

The weak-inversion core is quieter on the ring than the beta multiplier was. The model bench
(``signoff sim signoff/biequad.toml model``) on 789f05f gave these figures at the worst N of each
corner, against the beta multiplier on 7f4fdf7 at ff.

================== ========== ========== ========== ==================
Figure             tt, N = 8  ss, N = 8  ff, N = 9  ff, N = 9, 7f4fdf7
================== ========== ========== ========== ==================
fc (MHz)           0.825      0.806      0.993      0.990
bias jitter (ps)   4.75       4.34       3.42       4.46
jitter in all (ps) 39.68      39.66      48.44      48.34
================== ========== ========== ========== ==================

The total at ff still rises by 0.1 ps, because IB_RING runs 1.1% lower there, which raises K/f and
with it fc and the modulator's share. Phase margin reads 61.4 deg at tt, 61.1 deg at ss and 60.4 deg
at ff.

Mismatch
--------

With the kit's mismatch on (``MC_MM_SWITCH = 1``, seeds 1 to 30, the bias bench's operating point
at tt on a scratch copy of 789f05f) IB_RING spread 5.96% (one sigma, 8.75 to 11.14 uA), against
6.40% for IB_DIV from the beta multiplier. The ring's window rows are judged without mismatch.
