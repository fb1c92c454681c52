Divider layout: small shapes and notches
========================================

The DRC runs before f2ca542 and before 2335543 (`signoff run
signoff/cmldiv.toml --only drc,lvs,pex`) found three kinds of small-shape
errors, each in both decks.

The gate contact that a short device does not use is a 0.29 by 0.23 um
metal1 pad from the generator, under the 0.083 um2 of met1.6 (58 errors). The
script now extends that pad outwards to 0.29 by 0.32 um.

A track that joins only two nearby points, such as IT0 between its switch
and its riser, was shorter than the 0.24 um2 of met3.6. Tracks are now at
least 0.6 um long plus their end caps.

Narrowing the tracks to 0.3 um left the 0.4 um via pads standing out by
0.05 um, and two pads closer than 0.3 um along a track made a notch (44
m3.2 errors). Tracks are now 0.34 um wide and the via pads have the same
height, so the edges line up.

In the same run the bias resistor's VBCK line crossed the bias row's lines to
VBS and VDD in channel Z (m2.2). VBCK is now the top track of that channel,
so lines from below stop short of it.
