Bias: bias bench stalled at ff on the larger ring core
=======================================================

With the ring core's PMOS devices at nine times their area (bias-ring-mismatch.rst), the bias
bench at ff (-40 C, 1.89 V) did not finish within its 5 minutes, and the same held at ff_high_rc.
The operating points were found, and the transient ran normally from the supply ramp to 20 us. It
stalled on the power-down edge at 20 us. A run cut at 20.0 us took about a second, one cut at
20.05 us had not ended after 30 s. Gear integration stalled there as well. We first took it for
PD pulling rp to VDD through the 1/0.15 um switch against the larger gate capacitance.

The transient then got a maximum step of 5 ns (``tran 20n 45u 0 5n uic``). With it the bench ran
at ff in a few seconds, and the bias rows at tt, ss and ff are those of the table in
bias-ring-mismatch.rst. On f3a0722 with the limit added, the bench at tt gave the same IB_RING
(10.017 uA) and pd_ratio 2.44e-5 against 2.30e-5. At ff_high_rc the bench still did not finish.

At ff_high_rc the stall was on the ring core's source node rsrc, which the power-down edge pulls
more than 0.1 V below VSS, where the kit resistor's junction diode has a step in its sidewall
charge in ngspice. At ff it was very likely the same, because rsrc crosses that step there too and
the block stalls there without the limit but not once the step is avoided. The limit only gave a
step history that got across. A power-down switch on rsrc now keeps it clear of the step, the limit
is gone again, and the bench runs at every corner, ff_high_rc included
(bias-ring-power-down-edge.rst).

Runs: ``signoff sim benches/crossings.toml bias --corner ff`` on the new bias block without the
limit (time-out, then scratch copies of the run's deck cut at 20.0 and 20.05 us) and with it
(tree of e024b7a).
