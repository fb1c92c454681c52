Logic: REF lost during the band search
======================================

A REF that stopped during a calibration was acted on only in the run state (design review, R35). The
watchdog set REF_LOST and cleared LOCK and OE, but the sequencer, frozen with REF, went on where it
stopped once REF came back. A band count that spanned the gap then held the FB edges counted while
REF stood still, which can choose the wrong band.

The logic bench's ref_lost_in_search case stops REF for 2 us inside band code 3's count of the band
search at N = 10 (tt fits). On the RTL of commit 3ca4a93 (the case run alone with
``run_bench.py --cases``) it failed one of its 8 checks: the walk went on from where it stopped, a
single walk of band codes 0 to 10 at search code 4, and no new search was started. That it still
locked is luck of the count's timing, not design.

The sequencer now takes REF_LOST, retimed to REF, as a reason to abort. In any calibration state it
goes back to its start state and stays there until REF has run two cycles with REF_LOST clear, and
the calibration then starts afresh from band code 0. On the repaired RTL the case passes its 8 checks:
two walks, the second from band code 0, both at search code 4, and lock at the codes that the fits
give (logic bench, the commit that brings this note).
