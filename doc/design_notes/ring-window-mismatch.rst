Ring: window figures over mismatch
==================================

The band search needs band code 0 to start at or below 0.796 GHz (N = 8 at the bottom of the
spread) and band code 15 to end at or above 1.2 GHz (N = 12), both taken 60 mV inside the
calibration window. The nominal ring clears the first at ff and the second at ss by only a few
percent, and the locked window rows (window_overlap, window_margin) take no mismatch samples, so
``signoff sim --samples`` leaves them nominal. ``make ring-window-mismatch`` therefore runs the
ring bench through its own configuration, ``benches/ring_mismatch.toml``, which includes the locked
limits and repeats the two window rows with 30 samples (seeds 1 to 30). It runs ff first, and each
corner also gets its nominal run, so the target costs 62 ring runs.

The ring bench takes about 3.5 minutes of CPU a run (209 s at ss and 211 s at ff on f3a0722). The
ff half of the target (31 runs) took 6385 s of CPU and 56 minutes on two cores, so the whole target
takes about two hours.

Results
-------

At ff all 30 samples ran, on the tree of e024b7a with the bias block of bias-ring-mismatch.rst
(``signoff sim benches/ring_mismatch.toml ring --corner ff -j 2``). At ss no samples have run yet,
because the 30 samples at ff took the time there was. The ss column is the nominal ring bench
(``signoff sim signoff/biequad.toml ring --corner ss``, same tree).

=================================== ============== ============== ==============
Figure                              ff, nominal    ff, 30 samples ss, nominal
=================================== ============== ============== ==============
window_overlap, worst (%)           6.20           -0.82          1.20
window_margin, worst (mV)           117.3          31.0           151.2
band code 0 bottom, mean (GHz)      0.7827         0.7845
band code 0 bottom, sigma (GHz)                    0.0098 (1.25%)
margin at the bottom (sigma)                       1.17
band code 15 top (GHz)              1.7741         1.7764         1.2358
=================================== ============== ============== ==============

Three ff samples miss both rows (13, 17 and 30). Their band code 0 starts at 0.8025, 0.7964 and
0.7979 GHz, above the 0.796 GHz of the spread's bottom, so window_margin reads 31.0, 58.3 and 51.2
mV and window_overlap -0.82, -0.05 and -0.24%. The margin row follows the bottom: every sample
whose code 0 starts under 0.794 GHz keeps more than 60 mV. At 1.17 sigma about one die in eight
would miss N = 8 at ff, against about one in five before the bias change (design review, R44).
Three sigma at the bottom needs band code 0 to start near 0.767 GHz at ff, about 2% under where it
starts now, which is a change of the band plan and not of the bias block.

The bias change raised IB_RING at ff by 0.95% (bias-ring-mismatch.rst), which moved band code 0's
nominal bottom from 0.7790 GHz (ring bench on f3a0722) to 0.7827 GHz.

At ss band code 15 ends at 1.2358 GHz nominal (1.2381 GHz on f3a0722), 2.98% above 1.2 GHz. If its
spread at ss matched the 0.89% of its top at ff, that would be 3.3 sigma, but this is not a
measurement, and the 30 ss samples must still be run.

Bottom and top are the frequencies of band code 0 at VREF_LO + 60 mV and of band code 15 at
VREF_HI - 60 mV, from the ring bench's tuning table. The margin in sigma is the distance of the
mean from 0.796 or 1.2 GHz over the samples' standard deviation.
