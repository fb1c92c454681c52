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
layout would raise it in the same way, so the loads are drawn whole as well.
