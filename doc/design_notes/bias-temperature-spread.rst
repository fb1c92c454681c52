Bias: spread of the beta-multiplier current at crossing corners
===============================================================

At the locked corners the beta-multiplier outputs stay close to 10 uA, because process and
temperature pull in opposite directions there (bias bench: 10.03 uA at tt, 10.68 uA at ss
and 125 C, 9.84 uA at ff and -40 C). At the crossings of the specification's ranges they do
not cancel. The bias bench gave 7.55 uA at ss, 1.71 V and -40 C, and 14.14 uA at ff, 1.71 V
and 125 C. The current rises with temperature, as expected of a beta multiplier whose
resistor has a small temperature coefficient.

The bias block itself works at both crossings (``started = 1``, ladder within 0.1% of its
fractions). The blocks fed from IB_RING, IB_DIV and IB_BUF must therefore tolerate about
-25% to +41% of their nominal current. This is listed here and not mended, because a
temperature-compensated reference would add a second core.

The passives crossings widen this further. With ss devices, low resistors and
capacitors, 125 C and 1.71 V, IB_RING runs 17.15 uA, and with ff devices, high
resistors and capacitors, -40 C and 1.89 V, it runs 6.65 uA (bias bench under
``make crossings-ring``, tree 0e0be18), so the blocks see -34% to +71% of the
nominal current there. A second core in weak inversion for the ring (scratch
runs, ring-window-coverage.rst) gave the same currents within 2% at the locked
corners and 14.19 and 7.23 uA at these two crossings. It was not kept, because
it does not move the ring's window figures at the locked corners and the ring's
own rows hold at the crossings without it.

With the coarse trim the ring's window rows missed at the first of these
crossings, so IB_RING now has its own weak-inversion core over an n+ diffusion
resistor (bias-ring-core.rst). It runs 13.03 uA at the first crossing and
7.93 uA at the second, and within 1.1% of the beta multiplier at the locked
corners (bias bench, commit 789f05f). IB_DIV and IB_BUF stay on the beta
multiplier and still see -34% to +71%.
