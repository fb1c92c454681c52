Divider layout: coupling capacitors too close to a track
========================================================

The first DRC run on the layout with the input stage (`signoff run
signoff/cmldiv.toml --only drc,lvs,pex`, before commit 159f152) matched in
LVS but failed in both decks. KLayout reported one capm.2b_a error (bottom
plate to other metal3, 1.2 um) and Magic two capm.11 errors (MiM cap to
unrelated metal3, 1.34 um), all at the right capacitor's lower edge.

Each capacitor's bottom plate is the metal3 of its clock node, so it counts
as plate and not as a plain track. The row above channel A started 0.6 um
over the channel, as every other row does, which left 0.93 um between the
plate and the top track of the channel. That track was KON, and it ran under
the right capacitor out to the riser that reaches the top plate. On the left
the top plate's track (KOP) sat lower, so only the right side failed.

We first raised the input stage row by 0.3 um (159f152, clean in both decks).
From 7b5cf26 the top slot of channel A is left empty instead, which gives
1.73 um and also sets the neighbours of the stage's outputs (see the note on
the input stage layout). Both runs after the change gave zero errors in the
two decks and an LVS match.
