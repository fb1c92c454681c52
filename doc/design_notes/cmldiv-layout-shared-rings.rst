Divider layout: shared guard rings of unequal devices
=====================================================

Every device is drawn in its own guard ring from the kit's generator, and
neighbours in a row overlap their rings so that a row has one tap between two
devices. This is clean only where both devices have the same height, because
the generator spaces the ring contacts from each device's own corner. The
first DRC run on the script before f2ca542 (`signoff run signoff/cmldiv.toml
--only drc,lvs,pex`) gave 76 licon.2 errors in both decks where the tail
mirrors (8 um fingers) met the load resistors, and later runs the same error
between the bias capacitor and XBREF, between XBFALL and the fallback
switches, and between XBCKREP and XBCKRES.

Such neighbours now keep their own rings, 0.6 um apart, and the bottom rail
still joins them. Between XBFALL and the fallback switches the gap left the
two n-wells 0.6 um apart (nwell.2a in both decks, hvi.5 in Magic), so a
bridge of n-well is drawn over the gap.

The same runs showed 0.05 um gaps between the metal1 ring bars of abutting
devices (met1.2), because the generator stops each bar short of its ring's
corner. A metal1 rail is drawn along the top and bottom bars of every row.
