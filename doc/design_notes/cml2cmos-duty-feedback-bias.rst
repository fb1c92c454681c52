cml2cmos: feedback bias pulls the duty cycle
============================================

Our first AC-coupled input stage biased each first inverter with a resistor
(res_xhigh_po_0p35, l = 50 um) from its own output to its own gate. That is
the usual self-biased inverter, and we expected it to cut each CML side at
its mean. The quad bench without mismatch gave 51.5 to 52.0% at tt and 53.6
to 54.5% at ss, and the OE check failed at ss.

In steady state no DC current flows in the resistor, so the gate's mean
equals the output's mean. The output swings rail to rail, so its mean is
VDD times its own duty cycle, and the loop settles where the output's duty
cycle puts that mean on the gate. The gate then no longer rests at the
inverter's switching point, and the error follows the switching point's
ratio to VDD from corner to corner.

The gates are now biased through resistors from a shorted replica inverter,
which carries no signal. With a 110 kOhm bias the bench gave 51.1 to 51.2%
at tt and 51.7 to 52.1% at ss, still pulled by gates that had not settled
(see the note on the bias time constant), and with 13 kOhm it gave 50.0 to
50.1% at tt and 49.9% at ss.

Runs: signoff's generated quad decks (runs b0_tt and b0_ss, commit f3a0722)
rerun under its own .spiceinit with only the buffer swapped, no mismatch.
