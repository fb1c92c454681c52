cml2cmos: cross-coupled keeper strength
=======================================

The first inverters and keeper sized here were replaced when the buffer's duty
was centred over corners (see the note on the duty over corners). The history
below stands.

The two mirror amplifiers swing from their tail node (about 0.45 V at tt) up
to VDD, so each output sits above VDD/2 for about 53.5% of the period at
600 MHz. Both halves carry this error in the same direction, so mid_n and
mid_p were low together for a few percent of each period. With a weak keeper
(nfet 0.42 um, pfet 0.84 um) and plain first inverters (nfet 1 um, pfet 2 um),
OUT showed 54.6% duty at tt.

We raised the threshold of the first inverters (nfet 0.5 um, pfet 3 um) and
doubled the keeper (nfet 0.84 um, pfet 1.68 um). A keeper of four times the
original width (nfet 1.68 um, pfet 3.36 um) against those same inverters
latched: mid_n and mid_p stopped toggling at ss, tt and ff, so OUT never
switched. What matters is the ratio, so the keeper must stay near half the
drive of the first inverters. The final sizes keep that ratio at twice the
width (see the mismatch note).

Runs: a standalone testbench of the buffer with a 0.2 V, 600 MHz sine input
at ss, tt and ff.
