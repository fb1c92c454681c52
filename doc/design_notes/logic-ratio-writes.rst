Logic: N written in CTRL.RUN mode and in CAL_FAIL
=================================================

The register map says that a new N takes effect in every state, but two states dropped it (design
review, R35). In CTRL.RUN mode the sequencer stays in its forced run state, which never looked at N, so
the MMD kept the old ratio. In CAL_FAIL a change of N was excluded from the restart condition, so the
write was forgotten and the logic stayed failed at the old N.

Two cases of the logic bench show this. ratio_in_run_mode locks in CTRL.RUN mode at N = 10 and writes
12. On the RTL of commit 3ca4a93 it failed one of its 3 checks: RATIO stayed 10. ratio_in_cal_fail
forces a lock trial at NG code 4 on fits whose divider is dead at that code, so the trial fails and the
logic reaches CAL_FAIL, and then writes N = 12. On the same RTL the calibration did not restart,
CAL_FAIL stayed set with the band at the forced 8, and the case passed only 4 of its 9 checks and
stopped with an error in the last of them.

N now crosses into the FB domain by a toggle handshake (Calibration and lock logic, Structure), and the
profile loads it whenever the request toggles, in every state. CTRL.RUN mode waits in the idle state
until the new N has been acknowledged, so the run state always starts on it. A change of N restarts the
calibration from CAL_FAIL too. On the repaired RTL ratio_in_run_mode passes with RATIO exactly 12 on
every cycle, and ratio_in_cal_fail passes its 10 checks (logic bench, the commit that brings this note).
Its first run on the repaired RTL timed out at 3 ms with the calibration still in its code search: with
a dead search code the band search runs twice, which at N = 12 takes a little over 3 ms, so the case now
waits 4 ms, as the cold starts do.
