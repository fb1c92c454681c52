Ring: the wider band-0 switch slowed the fast bands
===================================================

To push band code 0 further under 0.796 GHz at ff, capacitor 0 went from 73.3 to 94.9 fF, and its
switch from 10.3 to 13.3 um to keep 0.14 um per fF. Band code 0 came down as planned, but band code
15 at ss fell too, from 1.2347 to 1.2251 GHz at VREF_HI - 60 mV, although band 7 carries no band
capacitor at all.

The cause is the switch itself. An off switch leaves its plate-side drain junction in series with
its capacitor, and since the junction is far smaller than the capacitor, nearly all of it loads the
output in every band above band 0. Band 7 has only its fixed capacitance, about 440 fF an output
when fitted to the eight bands' frequencies at ss, so it lost the most (0.8%, about 3 fF).

We fixed it in two ways. The dummy capacitors on S1 and S2 now equal the divider's 21.1 fF input
load at tt instead of 25 fF, which brought back 0.9%. The band-0 and band-1 switches now have two
fingers around one shared drain, which halves the junction on the plate (ad 3.86 to 1.93 um2 and
pd 27.2 to 13.9 um for the band-0 switch) at the same width and on-resistance. Together they put
band code 15 at 1.2538 GHz at ss.

Folding all seven switches gave 1.2823 GHz at ss but cut the overlap of adjacent band codes there
to 0.75%. Each fold lowers the capacitance of every band above its own, and the higher bands gain
the most, so every band step inside the ss chain widened. Folding only the two lowest switches
widens just the steps from band 0 to 2, which sit under 0.796 GHz at ss and tt and keep 4.7% of
overlap at ff.

Every figure here is from the nominal ring bench (``signoff sim signoff/biequad.toml ring``) on
scratch copies of 73d75ba with the changes named, and on c315616. That band plan was later taken
back because of the loop's jitter at ff (ring-window-mismatch.rst), so none of these changes is in
the ring now, but the junction of an off switch still counts in any later plan.
