Loop: the operating point at ff with the extracted divider
===========================================================

The first CI run with the extracted divider (commit d70e6f3) timed out the loop bench at ff. The
transistor cycles' deck never left its operating point: under the .ic clamps that preset VCTRL and
kick the ring, dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice's
transient operating point ran from 01:21 until the bench's 25-minute limit. At tt and ss the same deck
reached its operating point by dynamic gmin stepping, as it had at every corner with the divider's
schematic.

The operating point without the .ic clamps converged at ff after source stepping, so the circuit has
one. We ran the deck's operating point alone, with a 48 ps transient, under four settings:

.. list-table::
   :header-rows: 1

   * - Options added
     - Result
   * - none
     - transient operating point still running after 4 minutes
   * - itl1=1000
     - the same
   * - .nodeset of IP, IN, QP and QN
     - the same
   * - itl1=1000 gminsteps=50 srcsteps=50
     - stepped gmin and source stepping fail, the transient operating point converges in about 40 s

benches/loop_cycles.sp now carries the last line's options at every corner.
