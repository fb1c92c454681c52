Divider layout: resistors split in series
=========================================

To fit the bias row and the tail row, commit f2ca542 drew XBCKRES (l = 7.5)
as two series halves of 3.75 um, and 2335543 drew XRBP and XRBN (l = 17.5) as
two halves of 8.75 um. LVS passes, because netgen adds the lengths of series
resistors. The kit's model of res_high_po_0p35 puts a contact head of about
590 ohm into every instance, though, so the extracted netlist carried one
extra head per split resistor: XBCKRES rose by about 6.6% (8.9 to 9.5
kohm, which raises VBS by the same share) and XRBP and XRBN by about 2.9%.
The div runs on f2ca542, 2335543 and d15d597 simulated those values.

From a1bed9b each resistor is drawn whole. XBCKRES stands at the right end of
the bias row and reaches into channel Z, where only metal3 tracks pass over
it. XRBP and XRBN stand outside the clock capacitors, and their top contacts
join the capacitors' bottom plates directly on metal3, so the clock tracks do
not grow. Splitting a load resistor into series halves for a common-centroid
layout would raise it in the same way, so the loads were drawn whole as well
until commit 66101ff.

Parallel load pieces
--------------------

From 66101ff each load (res_high_po_2p85, one 5.12 um piece before) is two
parallel pieces, so that the two loads of a latch can be drawn ABBA. Each
piece carries its own head, so a piece must be a little over twice as long.
By the model's nominal terms (head 130.36 ohm, 113.56 ohm a square) two
pieces of 11.39 um give the value of one 5.12 um piece. The head's value also
depends on the voltage across the piece, scaled by 1/l, which that figure
leaves out. A DC run at tt gave the table below. It sinks the same current
from VDD through one 5.12 um piece and through two parallel pieces (the
kit's ngspice library, libs.tech/ngspice at tt, reltol = 1e-6, 100 to 800 uA
in 50 uA steps).

.. list-table::
   :header-rows: 1

   * - Current (uA)
     - One 5.12 um piece (ohm)
     - Two 11.39 um pieces
     - Two 11.55 um pieces
   * - 100
     - 729.8
     - -1.90%
     - -0.66%
   * - 200
     - 727.8
     - -1.69%
     - -0.45%
   * - 500
     - 722.7
     - -1.14%
     - +0.11%
   * - 750
     - 719.4
     - -0.79%
     - +0.47%
   * - 800
     - 718.8
     - -0.72%
     - +0.53%

The short piece's value falls by 1.5% over the range, where the long pieces
move by 0.3%, so no length matches it everywhere. We took 11.55 um, which
matches at 500 uA (the latch tail's current) and stays within 0.5% from 200
to 750 uA.

The benches load the kit's combined models instead (libs.tech/combined,
continuous, tt), where res_high_po_2p85 is a linear head and body with no
voltage term. The same DC run with those models gives 726.4 ohm for one
5.12 um piece, and two pieces come out 0.02% high at 11.50 um and 0.41% high
at 11.55 um, at every current. So 11.55 um holds the 0.5% in both models.
At 11.50 um the pieces would match the benches' models but come out about
0.3% low at 500 uA in the ngspice library.
