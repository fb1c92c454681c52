cml2cmos: replica offset at the CML's own slope
===============================================

The first buffer of this kind coupled the CML outputs straight into the
replica-biased inverters and dropped the mirror amplifiers. Without mismatch
it was centred (49.8 to 50.5% at tt, ss and ff), but over mismatch at tt the
first 11 samples already gave 46.88% (sample 9) to 53.21% (sample 7), a
sigma of 1.44% against 1.09% for the buffer it replaced. We stopped the run
there.

Each side compared one CML output with the replica level, so the offset
between a 1 um by 0.15 um inverter and its replica (we estimate about
14 mV) acted on a single-ended edge of about 3 V/ns at the gate. That moves
each crossing by several picoseconds. The mirror amplifiers had compared the two CML outputs
with each other, at twice the slope and with a smaller offset.

Sample 9 rerun with the mismatch of chosen devices removed (mult=1e12 in a
scratch copy of the run's netlist, under signoff's .spiceinit):

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - Duty I, Q (%)
   * - nothing
     - 52.38, 46.88
   * - replica and first inverters
     - 50.29, 50.61
   * - second inverters and keeper
     - 52.65, 46.46
   * - the divider's load resistors
     - 52.41, 46.82

The buffer now keeps the mirror amplifiers and couples their outputs, which
swing 1.15 V (0.98 V at the gates, tt), into the replica-biased inverters. The same offset then
acts on a much steeper edge.

Runs: n30_tt (``signoff sim signoff/biequad.toml quad --corner tt -j 1`` on
commit fb14f44, stopped after 11 samples) and its sample 9 rerun as above.
