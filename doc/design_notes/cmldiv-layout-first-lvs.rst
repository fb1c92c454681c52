Divider layout: ports shorted at the first extraction
=====================================================

The first extraction of the layout script (`signoff extract
signoff/cmldiv.toml cmldiv`, before commit f2ca542) reported IP, IN, QP and
QN shorted together, and MIP, MIN, MQP and MQN shorted together with NG0 to
NG2. A connectivity trace of the GDS on metal2 to metal4 showed two causes.

The script halved odd device widths (w = 1, 3 and 5 um) with Tcl's integer
division, so every contact, gate pin and guard-ring position of those devices
was computed from w/2 = 0, 1 or 2. The metal2 pads of the 1 um and 3 um
devices then landed on each other and on the gate pins. All halves are now
floating point (w/2.0, l/2.0).

The wide VDD strap on metal3 was centred on the VDD track, so it covered the
IB track one slot below it. The strap now grows upwards from the VDD track
only.

With both changes the extraction matched, and the layout went in at f2ca542.
