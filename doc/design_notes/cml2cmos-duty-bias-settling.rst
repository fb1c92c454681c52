cml2cmos: bias time constant and the OE check at ss
===================================================

With the inverter gates AC-coupled to the CML outputs and biased through 13 kOhm (a time
constant of about 0.8 ns with the 50 fF coupling caps), the quad bench at ss
printed oe_gate_ok = 0. OUT rose at 8.40 ns, before OE rose at 10.54 ns.

At ss the divider holds one state until about 6.4 ns, while the ring starts.
Over those nanoseconds the coupled gates settle to the replica level with
the input held at one extreme. When the divider starts, each gate swings
around a level that is half the swing away from its switching point, so one
side misses its crossings until the offset has decayed. The buffer's first
clock edges came 0.7 ns later than with the DC-coupled stage, and the OE
synchronizer still held the enable it came out of the operating point with
when OUT was first judged at 8 ns.

The bias resistors are now 7 um of res_high_po_0p35 (about 6 kOhm, 0.4 ns).
At ss the first OUT pulse then comes at 13.36 ns, after OE, and the check
passes at tt, ss and ff. The buffer as built, with the coupling after the
input amplifiers, keeps the same constant.

Runs: signoff's generated quad deck at ss (run b0_ss, commit f3a0722) rerun
under its own .spiceinit with the buffer swapped, then
``signoff sim signoff/biequad.toml quad --corner ss --samples 0`` on commit
fb14f44 (run n0_ss).
