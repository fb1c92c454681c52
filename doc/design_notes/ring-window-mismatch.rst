Ring: window figures over mismatch
==================================

The band search needs band code 0 to start at or below 0.796 GHz (N = 8 at the bottom of the
spread) and band code 15 to end at or above 1.2 GHz (N = 12), both taken 60 mV inside the
calibration window. The locked window rows (window_overlap, window_margin) take no mismatch samples,
so ``signoff sim --samples`` leaves them nominal. ``make ring-window-mismatch`` therefore runs the
ring bench through its own configuration, ``benches/ring_mismatch.toml``, which includes the locked
limits and repeats the two window rows with 30 samples (seeds 1 to 30). It runs ff first, and each
corner also gets its nominal run, so the target costs 62 ring runs, about 5 CPU hours.

Band plan
---------

On the earlier tree (e024b7a) band code 0 started 1.17 sigma under 0.796 GHz at ff, and 3 of 30
samples missed both rows. The band plan of c315616 held three sigma at both ends with three changes
to the ring, none of which moves K/f or the ring's power. It was taken back (see the last section),
so the ring is again the one of 73d75ba and the open item stays in signoff/pending.

=========================== ============================== ==========================================
Device                      Before                         After
=========================== ============================== ==========================================
Xcap_0p, Xcap_0n            73.3 fF (W = L = 5.90)         94.9 fF (W = L = 6.74)
Xsw_0p, Xsw_0n              W = 10.3, nf = 1               W = 13.3, nf = 2 around one drain
Xsw_1p, Xsw_1n              W = 9.3, nf = 1                W = 9.3, nf = 2 around one drain
Xdummy_1p to Xdummy_2n      25.2 fF (W = L = 3.4)          21.1 fF (W = L = 3.10)
=========================== ============================== ==========================================

Only band 0 carries capacitor 0, so the larger capacitor lowers band codes 0 and 1 alone, by 2.7%
at ff, and widens the step from band 0 to band 1 from 1.10 to 1.14. Its switch keeps 0.14 um per
fF. The wider switch slowed every faster band through its drain junction, and the two-finger
switches and the smaller dummies, which now equal the divider's input load at tt, bring that back
and add about 1.5% at band code 15 (ring-band-switch-junction.rst). The wider step lies under
0.796 GHz at tt and ss, where the band search never goes, and at ff the codes there still overlap
by 4.7%.

The ring's K/f at VREF_MID is unchanged to within 0.001 per volt in every band at tt, ss and ff
(0.229 to 0.207 per volt from band 0 to band 7 at tt, 0.177 to 0.159 at ss, 0.276 to 0.252 at ff),
and so are the ring's power (3.600, 3.570 and 3.789 mW in band 4) and the trim's (0.335, 0.324 and
0.365 mW).

Results
-------

Both corners ran on c315616 (``signoff sim benches/ring_mismatch.toml ring --corner ss -j 4`` and
the same at ff). Every one of the 60 samples meets window_overlap_mismatch and
window_margin_mismatch, and both ends hold four sigma or more.

=================================== ============== ============== ============== ==============
Figure                              ss, nominal    ss, 30 samples ff, nominal    ff, 30 samples
=================================== ============== ============== ============== ==============
window_overlap, worst (%)           1.215          0.863          4.712          4.082
window_margin, worst (mV)           136.8          97.9           195.8          138.6
band code 0 bottom, mean (GHz)      0.5088         0.5099         0.7558         0.7576
band code 0 bottom, sigma (GHz)                    0.0049 (0.97%)                0.0096 (1.27%)
margin at the bottom (sigma)                                                     4.00
band code 15 top, mean (GHz)        1.2538         1.2555         1.7869         1.7894
band code 15 top, sigma (GHz)                      0.0093 (0.74%)                0.0162 (0.90%)
margin at the top (sigma)                          5.97
samples that miss a row                            none                          none
=================================== ============== ============== ============== ==============

At ss the worst window overlap is 0.863% (sample 30) and every sample's chain runs from band code 7
to 14 or 15 with at least that much overlap at every step. Under 0.796 GHz the ss codes are not
continuous any more: the wider band step leaves a gap of 1.2 to 2.0% between band codes 1 and 2 near
0.58 GHz in every sample (1.65% nominal), far below any frequency the loop asks for. The capacitor bands' own
overlap over the pump's range (ring_overlap, judged without mismatch) fell at ss from 34.4 to 15.3%,
and over the 30 ss samples it reads 14.7% on average with a sigma of 2.1 points and 10.16% at worst
(sample 30), against the row's 10%.

At ff band code 0 starts at 0.7576 GHz on average, 4.00 sigma under 0.796 GHz, and at 0.7752 GHz in
the fastest sample (13). The spread is 1.27% one sigma, as on the earlier tree, so the band plan and
not the spread moved the bottom. The worst overlap, 4.082%, and the worst margin, 138.6 mV, are both
in sample 17, and the capacitor bands' overlap reads 47.7% at worst.

The ring bench at the four crossings of benches/crossings.toml (``signoff sim benches/crossings.toml
ring --corner C`` on c315616, no mismatch) meets every ring row.

=========== ========== ========== ======= ======
Corner      code 0     code 15    overlap margin
            bottom     top        (%)     (mV)
            (GHz)      (GHz)
=========== ========== ========== ======= ======
ss_cold     0.5812     1.5229     3.96    161.5
ff_hot      0.6807     1.4735     1.649   130.5
ss_low_rc   0.6791     1.4107     1.425   106.4
ff_high_rc  0.5543     1.5709     5.301   177.0
=========== ========== ========== ======= ======

Bottom and top are the frequencies of band code 0 at VREF_LO + 60 mV and of band code 15 at
VREF_HI - 60 mV, from the ring bench's tuning table. The margin in sigma is the distance of the
mean from 0.796 or 1.2 GHz over the samples' standard deviation.

Attempts
--------

The nominal runs below were made on scratch copies of 73d75ba with the changes named, at one
corner each (``signoff sim signoff/biequad.toml ring``), to aim the band plan before the 60 samples.
The overlap columns are window_overlap.

======= ================================================ ========== ========== ======= =========
Attempt Change                                           ff code 0  ss code 15 ss      ff
                                                         bottom     top        overlap overlap
                                                         (GHz)      (GHz)      (%)     (%)
======= ================================================ ========== ========== ======= =========
base    73d75ba as it is                                 0.7768     1.2347     1.222   6.268
1       capacitor 0 at 94.9 fF, switch 13.3 um, nf = 1              1.2251     1.222
2       as 1, with the dummies at 21.1 fF                0.7556     1.2360     1.222   5.107
3       as 2, band-0 switch with two fingers             0.7556     1.2466     1.224   4.714
4       as 2, all seven switches with two fingers        0.7571     1.2823     0.748   4.687
5       as 2, band-0 and band-1 switches with two        0.7558     1.2538     1.215   4.712
        fingers (c315616)
======= ================================================ ========== ========== ======= =========

Attempt 4 lost too much overlap at ss, and attempt 5 went to the 60 samples. The earlier tree's
figures at ff, from before the divider's input stage, were a code 0 bottom of 0.7845 GHz mean with a
sigma of 0.0098 GHz over 30 samples (e024b7a, 6385 s of CPU).

The ring bench took 223 to 322 s a run for these nominal runs, each on one thread with three or
four running at once (wall time, which stands in for CPU here). The 31 runs at ss took 7536 s of CPU
and 33 minutes on four cores, and those at ff 9819 s of CPU and 43 minutes.

Taken back
----------

The loop's rows rest on the band codes that the calibration picks, and the new band 0 moved them. At
ff 0.8 GHz now locks in the middle of band 0, whose chord gain reads 218 instead of 229 MHz/V, so
the K-to-ICP rule (doc/logic.rst) picked ICP 3 instead of 2 at N = 8. fc rose from 0.902 to
0.974 MHz and the jitter estimate there from 46.5 to 50.5 ps, 0.5 ps over the jitter row, with the
MASH alone at 47.2 ps (``signoff sim signoff/biequad.toml model --corner tt,ss,ff`` on the tree of
a2ffefa, against the same at ff on 73d75ba). The bandwidth and phase margin rows stayed met.

Aiming the rule 8% under the design point instead of 5% (TARGET 40800) brought the jitter at ff back
to 44.4 ps and kept every model row met at tt, ss and ff (lowest fc 0.792 MHz at ss), but it put fc
under the 0.8 to 1.0 MHz window that the logic bench checks on its synthetic fits: two of its cases
(cold_start_tt and ref_lost_in_search) read 0.785 MHz. The window is the jitter budget's, and it is
not ours to widen, so that change was dropped as well. With the ring's 6 to 13% pump steps and a
5% gap between the chord and the local gain, the jitter at ff and N = 8 stays within a few percent
of its row whichever band the lock falls in. The lasting fix is on the noise side: a filter pole
within the phase-margin row, or less of the MASH's noise, which the model's own noise work will
size. Until then the band plan stays as it was, and ring_window_mismatch stays open with the best
figures above (4.00 sigma at ff, 5.97 sigma at ss, every sample met, on c315616).
