Clock coupling too slow to settle for the quad bench
====================================================

The first version of the divider's clock input stage kept the gate bias
resistors of the old coupling (18.4 kOhm each) while the coupling capacitors
grew from 6 um to 11 um a side. The coupling's time constant went from about
1.6 ns to about 4.8 ns. The ring starts from its kick with a large
differential step, which the stage passes to the gates, and the gates had
not returned to their bias when the quad bench began to measure at 16 ns.
The leftover differential offset moved the clock's crossings, so the I and Q
latches, which switch on opposite edges, lagged by other than a quarter
period. Without mismatch the quadrature error was 1.80 deg at tt and 4.69 deg
at ss (runs q5tt and q5ss), against 0.13 deg before the stage (run q0s). The
two measured edge pairs showed it settling, 3.6 deg at 17 ns and 0.05 deg at
30.5 ns at tt.

We cut the bias resistors to 5 um of the same 0.35 um poly (5.94 kOhm), which
brings the time constant back to about 1.5 ns. The high-pass corner stays near
100 MHz, far below the 0.6 GHz bottom of the divider's range. With the
stage as it now stands the error without mismatch is 0.08 deg at tt, 0.03 deg
at ss and 0.01 deg at ff (runs q6tt, q6ss and q6ff).

Every run is ``signoff sim signoff/biequad.toml quad --corner C --schematic
--samples 0`` with its folder under the run's name.
