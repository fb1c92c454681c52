Logic: window-alarm restarts that never counted
===============================================

With VHI held high in lock (a window comparator stuck at its output, say) the sequencer restarted the
calibration every 2.26 ms for ever, with CAL_FAIL and LOL never set and OE low for more than half of
the time (design review, R33). In the run state the lock time and the alarm time started together,
so on the cycle the 1 ms alarm fired the lock time also reached 1 ms and cleared the restart count,
just before the restart added one. The count never got past one.

The logic bench's window_alarm_restarts case locks at N = 10 on the tt fits and then holds VHI high
for up to 10 ms. On the RTL of commit 3ca4a93 (the case run alone with ``run_bench.py --cases``) it
failed 5 of its 9 checks: after 10.0 ms the logic was again in the run state with LOCK, CAL_FAIL 0,
after four band searches at code 4, and it had no way to say why it restarted.

The lock time that clears the count now starts again whenever LOCK is low or VLO or VHI is asserted,
so only 1 ms of lock with neither comparator asserted clears it, and a window restart counts like a
loss of lock. The third restart ends in CAL_FAIL. STATUS.WINDOW (bit 6) is set when the window alarm
caused the last restart and is cleared by the next loss-of-lock restart or by EN. On the repaired RTL
the case passes its 9 checks: CAL_FAIL 5.69 ms after VHI went high, after two more band searches, with
STATUS.WINDOW set, LOL clear, PRE closed and OE low (logic bench, the commit that brings this note).
