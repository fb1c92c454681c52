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
