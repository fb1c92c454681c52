cml2cmos: duty cycle over corners
=================================

The buffer compares INP with INN in two mirror amplifiers, one for each
polarity, as before. Each amplifier output now goes through a 50 fF
coupling cap to an inverter (nfet 1 um, pfet 3 um) whose gate rests, through
about 6 kOhm, at the level of a shorted replica of the same inverter. The
inverters drive mid_n and mid_p, which keep their cross-coupled keeper at
about half the inverters' drive. The clock inverters, the OE synchronizer,
the NAND gates and the output drivers are unchanged.

Why the duty cycle moved with corner
------------------------------------

The divider's own outputs are centred at every corner. In signoff's quad
deck, rerun with the differential crossings of IP - IN and QP - QN measured
as well, the CML duty cycle is 50.05 to 50.08% at tt, ss and ff, while OUT
showed 49.25% at ss and 50.87% at ff.

The mirror amplifiers swing from their tail node up to VDD. The tail node
follows the CML common mode (1.39 V at ss, 1.55 V at tt, 1.69 V at ff, with
0.32, 0.25 and 0.20 V of swing a side) less a threshold, so the low level of
the swing moves with corner. The first inverters had a fixed ratio (nfet
1 um, pfet 6 um) and so a switching point that follows VDD and the ratio of
the two devices, not the swing. The crossing then sat at a different height
on the amplifier's edge at each corner. Coupling the swing into an inverter
that rests at its own switching point cuts it at its mean instead, and the
replica follows the inverters over process, supply and temperature.

Attempts
--------

Every figure below is from signoff's generated quad deck of runs b0_tt,
b0_ss and b0_ff (commit f3a0722), rerun under its own .spiceinit with only
the buffer changed and no mismatch. Attempt 4 was also run through
``signoff sim signoff/biequad.toml quad --samples 0`` on commit fb14f44 and
gave the same figures. The duty cycle is the lower and higher of OUT on I
and Q.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Duty tt (%)
     - Duty ss (%)
     - Duty ff (%)
     - OE check
   * - 0
     - none
     - 49.996, 49.999
     - 49.25, 49.25
     - 50.86, 50.87
     - passes
   * - 1
     - CML outputs AC-coupled into self-biased inverters, amplifiers
       removed
     - 51.53, 51.98
     - 53.55, 54.45
     - not run
     - fails at ss
   * - 2
     - as 1, gates biased from a replica through 110 kOhm
     - 51.06, 51.25
     - 51.74, 52.09
     - not run
     - fails at ss
   * - 3
     - as 2, 13 kOhm
     - 50.04, 50.06
     - 49.88, 49.91
     - 50.59, 50.60
     - fails at ss
   * - 4
     - as 2, 6 kOhm
     - 49.94, 49.96
     - 49.77, 49.80
     - 50.54, 50.54
     - passes
   * - 5
     - as 4, with a weak cross-coupled pair on the first inverters' outputs
     - not run
     - 50.43, 50.44
     - 50.83, 50.86
     - passes
   * - 6
     - amplifiers restored, their outputs AC-coupled into the replica-biased
       inverters (nfet 1 um, pfet 2 um), 6 kOhm
     - 50.98, 50.98
     - 51.14, 51.14
     - 51.35, 51.37
     - passes
   * - 7
     - as 6, pfet 3 um in the inverters and the replica
     - 49.99, 49.99
     - 50.02, 50.03
     - 50.51, 50.52
     - passes

Attempts 1 and 3 failed for reasons of their own (see the notes on the
feedback bias and on the bias time constant). Attempt 4 was centred but its
mismatch spread was larger than before (see the note on the replica
offset), so we put the amplifiers back in front. Attempt 6 held the spread
over corners to 0.4% but sat 1% high, because the mid nodes rose late into
the keeper and the clock inverters. A wider pfet in the inverters and the
replica (attempt 7) moves the switching point and the rising edge together.

Attempt 7 is the buffer as built. Over tt, ss and ff its duty cycle spans
0.53% where the old buffer spanned 1.62%.

.. list-table:: Quad bench, no mismatch, before (commit f3a0722) and after
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Duty, I and Q (%)
     - 49.996, 49.999
     - 49.99, 49.99
     - 49.25, 49.25
     - 50.02, 50.03
     - 50.86, 50.87
     - 50.51, 50.52
   * - Skew, rising and falling (deg)
     - 0.27, 0.28
     - 0.30, 0.29
     - 0.69, 0.64
     - 0.74, 0.69
     - 0.20, 0.22
     - 0.18, 0.23
   * - Delay, CML crossing to OUT (ps)
     - 442
     - 357
     - 505
     - 422
     - 373
     - 286
   * - Buffer power with its load (mW)
     - 1.236
     - 1.177
     - 1.165
     - 1.130
     - 1.359
     - 1.311

Runs: b0_tt, b0_ss, b0_ff and r0_tt, r0_ss, r0_ff
(``signoff sim signoff/biequad.toml quad --corner C --samples 0``).

Over mismatch
-------------

Over the 30 samples at tt the buffered duty cycle now spans 47.74%
(sample 17) to 52.07% (sample 2), against 48.04% (sample 23) to 52.48%
(sample 2) before. Six samples fall outside 50 +/- 1.5% against eleven
before, and the standard deviation of the 60 duty figures fell from 1.09% to
0.97%. The sample numbers do not compare one by one, because the new
devices change the kit's random draws. The buffered I/Q skew reaches
8.30 deg on rising edges (sample 27) and 6.74 deg on falling edges
(sample 5), against 6.50 and 8.18 deg before. It follows the CML quadrature
error, which reaches 6.25 deg in both runs, so the buffer cannot bring it
under 3 deg. The OE check passes in all 30 samples.

Runs: b30_tt (commit f3a0722) and r30_tt
(``signoff sim signoff/biequad.toml quad --corner tt``). The 30 samples at
ss and ff have not been run with the new buffer.

The two worst samples of run r30_tt, rerun with the mismatch of chosen
devices removed (mult=1e12 in a scratch copy of the run's netlist, under
signoff's .spiceinit), show that the divider and the buffer carry the
error in about equal parts. The CML figure is the differential crossing of
the same output.

.. list-table::
   :header-rows: 1

   * - Sample, output
     - Mismatch removed from
     - CML duty (%)
     - OUT duty (%)
   * - 17, I
     - nothing
     - 48.92
     - 47.74
   * - 17, I
     - every device of both buffers
     - 48.92
     - 48.82
   * - 17, I
     - replica and coupled inverters
     - 48.92
     - 48.64
   * - 17, I
     - input amplifiers
     - 48.92
     - 48.04
   * - 17, I
     - the divider's load resistors
     - 48.66
     - 47.50
   * - 2, Q
     - nothing
     - 50.86
     - 52.07
   * - 2, Q
     - every device of both buffers
     - 50.87
     - 50.75
   * - 2, Q
     - the divider's load resistors
     - 50.70
     - 51.92

In the buffer the replica and the coupled inverters (1 um and 3 um at
minimum length) still carry most of the spread. The divider's load
resistors no longer matter at these samples. With four times their mismatch
area (mult=4 on the eight pieces) sample 17 gave 47.62% and sample 2
52.00%, so the rest of the divider's own error comes from its other
devices. Larger replica and inverter devices are the next step on the
buffer's side. They load only the amplifiers, not the divider.
