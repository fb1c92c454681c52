Loop: whole transistor runs at the corners
==========================================

``make loop-full CORNER=tt|ss|ff`` runs the whole loop on transistors (analog/top.spice with its kit
cells, loads and control buffers) outside CI. Like the loop bench, it first takes the model bench's
block measurements and runs the RTL calibration against the model at that corner, and uses the
band, NG and ICP codes it picks. VCTRL and the filter start at VREF_MID, RST is held for a 50 ns
warm-up, and REF then reaches the PFD 5 ns after the first FB edge it is let see. The run is 4 us
long and is judged as the settling run is: over the last 64 REF cycles every 32-cycle mean of the
REF-to-FB offset at the PFD inputs must be within 300 ps and the ring's mean frequency within 0.1%
of the profile's. It also counts 2 RATIO ring cycles in every FB period. ``make fallback-full``
runs the same at NG code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (band code, NG, ICP)
     - Result
     - CPU time
   * - tt
     - 12, 4, 6
     - locked: settled after 2.03 us, worst 32-cycle mean 116.9 ps, frequency error -0.0058%,
       198 of 198 FB periods with 2 RATIO ring cycles, 9.341 mW, VCTRL at lock 0.774 V
     - 3,977 s
   * - ss
     - 15, 4, 11
     - locked: settled after 2.07 us, worst 32-cycle mean 172.1 ps, frequency error -0.0094%,
       198 of 198 FB periods with 2 RATIO ring cycles, 9.471 mW, VCTRL at lock 0.766 V
     - 3,927 s
   * - ff
     - 8, 4, 3
     - locked: settled after 1.47 us, worst 32-cycle mean 91 ps, frequency error -0.0036%,
       198 of 198 FB periods with 2 RATIO ring cycles, 10.068 mW, VCTRL at lock 0.844 V
     - 4,335 s

Runs: ``make loop-full`` with the ring's coarse trim and sixteen band codes, tt and ff on the tree of
commit 3ee1c0a, ss on 0edeed2 (the first ss run on 3ee1c0a ended in CAL_FAIL at N = 12, the model
fault described in model-divider-range-top.rst). They ran at low priority beside a CI run on the
shared machine.

``make fallback-full CORNER=tt`` on the tree of commit ca7428d locked at NG code 0 with band code
12 and ICP code 6: settled after 2.03 us, worst 32-cycle mean 116.3 ps, frequency error -0.0057%,
198 of 198 FB periods with 2 RATIO ring cycles, 9.575 mW, VCTRL at lock 0.777 V, 2,483 s of CPU
at low priority on a machine with one other helper's benches running. The fallback was not run
whole at ss or ff.

Before the trim, on 0e0be18, tt locked with codes 6, 4, 7 (eight band codes then) after 2.03 us with
114.7 ps, 9.348 mW and 3,554 s of CPU.
