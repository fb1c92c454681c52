Quadrature and duty over mismatch with the ring's own drive
===========================================================

The quad bench now takes its 1.2 GHz clock from the three-stage ring, fed by
the bias block, with the divider, both buffers, the MMD on I and the copy of
its input on Q, all on one supply. Without mismatch the CML quadrature error
is 0.08 deg and the buffered duty cycle 49.94% on both outputs (tt). Over
seeds 1 to 30 at tt the figures spread far past the limits:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst of 30 (sample)
     - Design target
   * - CML quadrature error (deg)
     - 3
     - 10.27 (17)
     - 2
   * - Buffered duty cycle, lowest (%)
     - 47.5
     - 46.68 (27)
     - 48.5
   * - Buffered duty cycle, highest (%)
     - 52.5
     - 52.68 (3)
     - 51.5
   * - Buffered I/Q skew, rising edges (deg)
     - printed
     - 10.95 (17)
     - 3
   * - Buffered I/Q skew, falling edges (deg)
     - printed
     - 11.41 (12)
     - 3

Run: ``signoff sim signoff/biequad.toml quad --corner tt`` on commit
1d9ec0e's tree. Four of the 30 runs were voided by the OE check's window
(see the note on the OE check at power-up), but they printed their figures,
and sample 12 is among them.

The same 30 seeds at ss and ff (``make quad-corners``, commit 783bc57's tree,
43 minutes on two cores) give much the same spread:

.. list-table::
   :header-rows: 1

   * - Corner
     - Quadrature error, worst (deg)
     - Buffered duty (%)
     - Skew, rising and falling, worst (deg)
     - Samples outside a limit
   * - ss
     - 9.74 (sample 7)
     - 47.06 to 51.67
     - 11.25, 8.44
     - error 9, duty 4
   * - ff
     - 9.59 (sample 7)
     - 48.02 to 53.59
     - 12.37, 10.90
     - error 12, duty 5

The earlier quad bench drove the divider with a 0.6 V pp sine a side through
500 Ohm and gave 2.54 deg at worst. The ring gives about 0.22 V pp a side, and
the coupling capacitors pass about 0.7 of it, so the differential clock at the
clock pairs' gates crosses zero about three times slower. Every offset in the
path then becomes that much more time. We estimate two sources of similar
size. The clock pairs (4 and 12 um lvt at L = 0.15 um) have about 7 mV of
offset each, which at 1.2 V/ns of differential slope is about 6 ps, or 1.4
deg of the output, per latch. The ring's own stages carry offsets of a few
millivolts on a 0.11 V amplitude, which moves the duty cycle of CKP-CKN by
nearly 1%, and the I and Q latches trigger on opposite clock edges, so each
1% of input duty error is 1.8 deg of quadrature error.

Both terms scale about as the inverse of the ring's swing. We have asked for
about twice the swing from the ring.

Where the error comes from
--------------------------

The quad bench on commit 186005a's tree (the ring's trim port driven from a
kit buffer, the trim itself not yet in the ring) gives, over seeds 1 to 30 at
tt (run q0, ``signoff sim signoff/biequad.toml quad --corner tt -j 3``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst of 30 (sample)
     - Samples outside
   * - CML quadrature error (deg)
     - 3
     - 6.80 (8)
     - 6
   * - Buffered duty cycle, lowest (%)
     - 47.5
     - 46.87 (3)
     - 1
   * - Buffered duty cycle, highest (%)
     - 52.5
     - 53.27 (6)
     - 1

The RMS quadrature error over the 30 samples is 2.81 deg.

To find the sources we reran sample 8 with the mismatch of chosen devices
removed. The kit scales every device's mismatch by 1/sqrt(area x mult), and
mult does nothing else in these models, so mult=1e12 on an instance (in a
scratch copy of the run's netlist only) takes its mismatch out while every
other device keeps its own draw. The kit's resistors and MIM capacitors have
mismatch too, not only the transistors.

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - Quadrature error (deg)
     - Duty, lowest and highest (%)
   * - nothing
     - 6.80
     - 48.53, 50.94
   * - clock devices and their bias replica
     - 0.56
     - 48.60, 50.94
   * - load resistors
     - 4.93
     - 49.82, 50.61
   * - latch data and hold pairs
     - 7.32
     - 48.28, 50.91
   * - negative-gm pairs
     - 7.54
     - 48.24, 51.07
   * - the ring's three stages
     - 6.82
     - 48.53, 50.94
   * - every device of the divider
     - 0.06
     - 49.29, 50.70

The error is the divider's own, and almost all of it comes from the clock
devices. The ring's stage offsets do not matter, because the coupling
capacitors take out their DC part. This agrees with the estimate above of
about 1.4 deg per latch from the clock devices, which makes about 2 deg RMS
between I and Q, against 2.81 deg measured. The load resistors move the
duty cycle more than the quadrature. At 1.41 um by 1.95 um about 30% of each
load is contact head, whose mismatch (6.3% over sqrt(width)) sets a sigma of
about 1.7% on the load.

A rerun of a single sample must use signoff's ngspice settings. Decks that
we ran by hand without its .spiceinit (which sets ``ngbehavior=hsa``) drew
other values for the same seed, and gave sample 7 as 9.31 deg where signoff
gives 2.90.

Attempts
--------

Each attempt ran the 30 samples at tt (``signoff sim signoff/biequad.toml
quad --corner tt --out /tmp/div/qN -j 3``) on commit 186005a's tree with only
analog/cmldiv.spice changed. The input capacitance of one clock side at
1.2 GHz and tt, from the div bench's AC probe in the same netlist, is
18.93 fF as drawn, 19.77 fF with attempt 1, 18.93 fF with attempt 2 and
31.44 fF with attempt 3.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Quadrature error, worst (sample), RMS, samples over 3 deg
     - Duty, lowest (sample)
     - Duty, highest (sample)
   * - q0
     - none
     - 6.80 (8), 2.81, 6
     - 46.87 (3)
     - 53.27 (6)
   * - q1
     - clock devices and their replica as nfet_01v8, loads 2.85 um by
       5.12 um
     - 8.32 (8), 3.80, 13
     - 47.14 (27)
     - 52.29 (7)
   * - q2
     - loads 2.85 um by 5.12 um
     - 6.30 (20), 2.83, 10
     - 47.78 (3)
     - 52.80 (6)
   * - q3
     - as q2, with clock devices twice as wide (8 and 24 um), their replica
       twice as wide and coupling capacitors of twice the area (8.5 um by
       8.5 um)
     - 4.97 (8), 2.36, 6
     - 48.24 (3)
     - 52.00 (6)

Attempt 1 tried regular-Vt clock devices, whose threshold mismatch is about
1.6 times smaller for the same gate (3.4 against 5.5 mV um), so the ring sees
the same load. The quadrature error got worse, and we have not found out
why. Its sample numbers may not compare one by one with run q0's, because
the two flavours' models call the kit's random generator from different
places, so only the spread compares.

Attempt 2 keeps the load resistance (612 + 115 Ohm of body and head against
506 + 221) with a head about half as large, for a sigma of about 0.7%. It
mends duty_low and brings duty_high from 53.27 to 52.80%, and leaves the
quadrature error as it was (RMS 2.83 against 2.81 deg). It is in the tree,
because it clearly helps both duty rows. Every div figure stays within 0.3%
and the input capacitance within 0.4% (div bench at tt and ss on commit
30c60e1's tree, with and without it).

On commit bd8aa59's tree, which has attempt 2 and the ring's trim, the 30
samples give a worst quadrature error of 4.72 deg (sample 25, RMS 2.86, 13
over 3 deg) and buffered duty from 47.64 (sample 13) to 52.04% (sample 7),
so duty_low and duty_high hold there (run q4). The ring's new devices shift
the kit's random draws, so these samples are not run q2's. With 52.80% in
run q2 and 52.04% here, duty_high holds with little margin.

IB_RING's own core (789f05f) adds devices to the bias block and so draws new
values again. On commit 0b294ca's tree the 30 samples give a worst quadrature
error of 9.47 deg (sample 8, RMS 3.61, 9 over 3 deg) and buffered duty from
47.84 (sample 28) to 52.11% (sample 5), so the duty rows still hold
(``signoff sim signoff/biequad.toml quad --corner tt -j 7``, 28.6 CPU
minutes). Sample 8 skews its rising edges by 11.0 deg and its falling edges
by only 1.5 deg. The RMS moved from 2.86 to 3.61 deg with the draws alone,
which is about twice the standard error of an RMS over 30 samples, so the
worst of 30 is a poor guide to the spread.

Attempt 3 is there to show what the clock devices cost. Twice their area
brings the RMS error from 2.83 to 2.36 deg, less than the factor of 1.4 that
their offset alone would give, and loads the ring with 66% more
capacitance, so it is not in the tree. Meeting 3 deg on every sample needs
the RMS error near 1.3 deg, about half of today's. At the rate seen here
(0.83 for twice the area) area alone cannot get there at any load the ring
can drive. Twice the ring's swing at the divider's input should halve the
timing error of every offset, so that is the next step, on the ring's side. It has not been tried yet.

``make quad-corners`` on d1d8ba4 (wider loads, ring with its trim) gave
4.84 deg at worst at ss (sample 12, rms 2.60 deg, 10 of 30 over 3 deg) and
5.02 deg at ff (sample 25, rms 3.11 deg, 14 over). The buffered duty reached
47.02% at ss (sample 13) and 53.11% at ff (sample 7).

Attempts with a clock input stage
---------------------------------

The held-out runs on a worst sample of the drawn divider (6.09 deg) gave
2.66 deg without the clock pairs' mismatch, 4.10 deg without the NG pairs'
and 0.66 deg without both, with the ring and the buffers under 0.05 deg. The
same sample with two and three times the swing at the clock gates gave 2.31
and 1.46 deg. So the next attempts raise the swing at the gates with a
differential pair of the divider's own ahead of the coupling capacitors, and
give the NG pairs four times their area (see the note on the divider's clock
input stage).

These attempts ran on the schematic (``--schematic``), the ring driving the
divider, on the tree of commit f3a0722 with only analog/cmldiv.spice and the
quad bench's new gate swing figure changed. Without mismatch that tree gives
0.13 deg and 49.95% duty at tt (run q0s). Attempts 4 and 5 were judged
without mismatch only, because each missed a design target there.

.. list-table::
   :header-rows: 1

   * - Attempt (run)
     - Change
     - Quadrature error, worst (sample), RMS, samples over 3 deg
     - Duty, lowest and highest (%)
   * - 4 (q5tt)
     - input pair 8 um at L = 0.15 um on a 700 uA tail with 1.29 kOhm loads,
       coupling capacitors 11 um by 11 um, NG pairs 4 um at L = 0.3 um,
       clock devices 8 um for track and hold
     - without mismatch 1.80 (4.69 at ss), from the coupling's slow settling
     - 50.00, 50.03 without mismatch
   * - 5 (x5tt, x5ff)
     - as 4, with a 900 uA tail and gate bias resistors of 5.94 kOhm
     - without mismatch 0.08, but 0.44 V pp a side at the gates at ff with
       16 fF of drawn wiring added on each gate node
     - 50.01, 50.01 without mismatch
   * - 6 (q6mc)
     - as 5, with a 12 um input pair on a 1 mA tail
     - 1.59 (10), 0.61, 0
     - 48.65 (21), 51.07 (18)

Attempt 6 (``signoff sim signoff/biequad.toml quad --corner tt --schematic
-j 3``, run q6mc) meets the quadrature error with margin on the schematic.
The swing at the gates spreads from 0.61 to 0.66 V pp a side over the 30
samples, against about 0.16 V on the drawn divider before. The buffered skew
still reaches 3.59 deg on rising edges (sample 17) and 5.46 deg on falling
edges (sample 10). The CML outputs of sample 10 are only 1.59 deg from
quadrature, so most of that skew arises after them, in the buffers. The new devices shift the
kit's random draws, so these samples are not those of the earlier runs. The
drawn divider has not been run with the stage.

On the drawn divider
--------------------

Attempt 6 was drawn again with its input stage (see the note on the input
stage's layout) and run on the extracted divider with the buffer whose
threshold follows its own replica (see the note on the duty over corners).

.. list-table::
   :header-rows: 1

   * - Corner (run)
     - Quadrature error, worst (sample), RMS, samples over 2 deg
     - Duty, lowest and highest (%)
     - Skew, rising and falling, worst (deg)
     - Gate swing (mV pp a side)
   * - tt (``signoff sim signoff/biequad.toml quad --corner tt -j 3``, 808f7cc)
     - 1.48 (27), 0.57, 0
     - 48.88, 51.18
     - 4.60, 3.24
     - 574 to 616
   * - ss (``make quad-corners``, 46af60c)
     - 2.00, 0.73, 0
     - 48.88, 51.27
     - 3.97, 5.83
     - 537 to 641
   * - ff (``make quad-corners``, 46af60c)
     - 2.44, 0.79, 1
     - 49.22, 51.66
     - 4.50, 4.99
     - 495 to 542

Every sample meets the 3 deg limit and the duty limits at all three corners.
The 2 deg design target is missed by one sample at ff, and the duty's
51.5% design target by 0.16 points at ff. The skew is over its 3 deg design
target at every corner. The same 30 samples at tt on 543feb6's tree, with
the earlier buffer, gave 2.14 deg at worst (rms 0.69) and 48.46 to 51.37%.
