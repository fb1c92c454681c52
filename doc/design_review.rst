Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and again later by
reading the plan and the specification (cases C1 to C5). The first loop, locked at tt, was reviewed by
reading its netlists, benches and notes and by runs that its own benches did not make (R14 to R29).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row whose part is not built or not met yet stands on the pending list (signoff/pending)
until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The pump runs while PRE holds VCTRL for the band counts, so the held levels move toward the
       target, K reads 25% low and the N = 8 jitter reaches 52 ps. VPRE_LO and VPRE_HI could not be
       selected.
     - The PFD has RST, asserted whenever PRE is closed. The lpf has a three-level selector (SEL) and a
       unity-gain buffer under 1 kOhm. Each count starts 4 us after a level change.
     - The pump bench's preset error with REF and FB running (pump.preset_error_mv). The logic bench
       checks that RST is asserted and no pump current flows while PRE is closed, in every case that
       closes the loop.
   * - R2
     - serious
     - At ff the top bands run above the divider's range, where it free-runs, and its FB count can land
       nearer the target than the right band's, so no NG code can lock.
     - The band search walks the sixteen band codes (2 x capacitor band + TRIM) up from the slowest at
       a fixed NG code and accepts a band code only when its counts bracket the target, differ by the
       expected amount and rise from the nearest lower band code that divided properly.
     - The logic bench's free_running_divider case, and the div bench's row div_search_code (code 4 at
       every band's VREF_LO and VREF_HI, driven by the ring) at every corner.
   * - R3
     - serious
     - The code search never presets VCTRL between trials, a loss of lock in a trial restarted the
       sequencer, and the fallback had no end state.
     - Preset with RST before each trial and before the final code, a drop in a trial fails that code,
       one band search and lock test in fallback, then CAL_FAIL; three restarts without 1 ms of lock
       set CAL_FAIL.
     - The logic bench's cases marginal_code, every_ng_code_fails, fallback_cannot_lock,
       ring_cannot_reach and third_restart.
   * - R4
     - serious
     - With the div rows taken at the selected code, the fallback (code 0) met them when every NG code
       failed, so the planted NG diode fault was not caught.
     - The div bench takes its NG-mode range from codes 1 to 7 only and prints failing values when none
       divides. The fallback range is printed under its own names.
     - The div bench (div.flo_ghz, div.fhi_ghz, div.fallback_*) and the fault ng_diode. With the mended
       divider the diode patch fails div_low at ss (flo 1.20 GHz, and code 4 fails at 17 band-edge
       points, with the wider loads and the ring's trim) while code 1 still divides at the band top,
       so the fault names div_low.
   * - R5
     - serious
     - LOCK needs 20.5 us, but the transistor run is about 8 us, so the spread never starts and power is
       not measured with the spread on.
     - CTRL.RUN starts the logic in its run state with the OVERRIDE codes and the triangle at
       SSC.PHASE.
     - The loop bench, which starts in the run state and prints ratio_changes.
   * - R6
     - serious
     - No transistor run switched the MMD ratio, and at N = 8 the ratio crosses the 7 to 8 boundary of
       the extension logic on about half the FB cycles.
     - An mmd bench clocked by a cml2cmos at 400 and 600 MHz with RATIO from the RTL MASH and the spread
       on.
     - The mmd bench and its row mmd_ratio (limit 0) in signoff/biequad.toml.
   * - R7
     - serious
     - With gamma = 3.5 the node capacitance and 2 ns of feedback delay took the phase margin below 55
       degrees at the corners, while a model fed only R1, C1 and C2 printed 58.
     - gamma = 4, C1 = 23.5 pF, C2 = 1.56 pF in all with the node capacitance counted in it, R1 = 30 kOhm.
     - The filter values in analog/lpf.spice, and the model bench's model.pm_deg with the measured node
       capacitance and feedback delay at every corner (60 to 61 degrees at tt and ff; ss is pending
       with the ring's window rows).
   * - R8
     - moderate
     - Two 512-cycle counts and 12% trim steps leave fc at 0.75 MHz at ss.
     - ICP of 4 bits in about 6% steps, 2048-cycle counts, preset levels as VDD fractions, K checked
       within 5% over VREF_MID plus or minus 0.25 V.
     - ICP steps in analog/cp.spice (pump.step_pct), preset fractions in analog/bias.spice, K spread in
       the ring bench (ring.k_spread_pct). The logic bench checks the K-to-ICP rule on the counts
       (icp_rule_ss, icp_rule_ff), and the model bench's bandwidth rows at the codes it picks.
   * - R9
     - serious
     - Loss of lock missed a slow slip at the pump's limit, and a lost REF froze LOCK high.
     - Slip detector, a watchdog on FB for REF, and the pump's window comparators requesting a
       recalibration.
     - The comparators VLO and VHI in analog/cp.spice (pump.vlo_vhi_ok), and the logic bench's cases
       slow_drift, ring_step, slip_three_edges and ref_lost.
   * - R10
     - moderate
     - Writing the profile as N - 1 plus a fraction needs a fraction of exactly 1 at the top, and a
       wrapped fraction locks 12.5% low at N = 8.
     - The profile N·(1 - depth·t) is split by floor, so the top and the spread-off ratio are exactly N.
     - The logic testbench (tb/tb_modulator.sv, run by ``make test``): mean ratio over whole triangles,
       exactly N at the top and with the spread off.
   * - R11
     - moderate
     - Setting SSC_EN restarted calibration and swept the live clock through every band.
     - The spread starts and stops at the triangle's top while locked, and OE holds CKI and CKQ low
       outside the run state.
     - The logic testbench's stop and restart of the spread without OE dropping, and the glitch-free OE
       gate of cml2cmos. The logic bench's spread_toggle case.
   * - R12
     - serious
     - Once the divider is drawn, a fault patched into its SPICE moves nothing.
     - The NG diode fault also patches the layout script, and its build extracts again.
     - The ng_diode fault entry of signoff/biequad.toml (tests/faults/ng_diode.patch, built with
       ``make layout``), run by every CI sign-off: the patched copy extracts with its NG pairs as
       diodes and fails div_low. The layout's own fault, a missing contact on the NG tail
       (tests/faults/ng_tail_contact.patch), fails LVS in signoff/cmldiv.toml.
   * - R13
     - moderate
     - The lock test averaged the REF-to-FB offset over 8 cycles with a 300 ps window, which the MASH
       alone can exceed.
     - Average over 32 cycles, judged over the last 64, probed at the PFD inputs, with the frequency
       target from the profile.
     - The loop bench's judgement (benches/measure.py) and its tests in tests/test_measure.py.
   * - R14
     - serious
     - The div bench drove its replica stage with a sine, so the divider saw 0.34 to 0.43 V pp a side,
       while the real ring with the divider attached swings 0.16 to 0.28 V. With the ring's own drive
       code 0 miscounted at every corner and code 1 failed at 0.8 GHz.
     - The div and quad benches take the divider's clock from the three-stage ring in the same deck,
       print the swing at the divider's input, and count divided periods at IP-IN and QP-QN as well as
       at CKI. The divider's latches got a clock-steered tail and a new clock gate bias.
     - The div bench (div.clock_swing_mv, div.flo_ghz, div.fhi_ghz) and the quad bench, at tt, ss and
       ff in sign-off.
   * - R15
     - serious
     - The fallback (code 0) did not divide with the ring's drive at any corner, so the fallback loop
       held a false lock 4.4% low.
     - Mended with R14. Code 0 divides 0.70 to 1.20 GHz with the ring's drive at tt, ss and ff.
     - The div bench's fallback figures at every corner, and the fallback bench (fallback.locked) at tt.
   * - R16
     - serious
     - At ff, 125 C, 1.71 V the search code 4 miscounted everywhere and codes 0 and 1 were dead.
     - The divider is designed for the crossing corners too. The fast, hot, low-supply case is kept as
       rows of the project.
     - Rows div_low_fast_hot and div_high_fast_hot in signoff/biequad.toml, and ``make crossings-div``
       (doc/design_notes/cmldiv-crossing-corners.rst).
   * - R17
     - serious
     - Calibration uses VREF_LO to VREF_HI, but the ring rows judged 0.4 to 1.4 V. At ff 0.8 GHz lay
       under VREF_LO and at ss N = 12 locked 26 mV under VREF_HI.
     - The ring bench prints the least distance of each N's lock voltage from the nearer threshold.
     - Row window_margin (ring.window_margin_mv, at least 60 mV) at every corner, and ``make
       crossings-ring`` at the crossing corners of benches/crossings.toml, where every crossing meets it
       since IB_RING got its own core (789f05f, doc/design_notes/ring-crossing-corners.rst).
   * - R18
     - serious
     - At a fixed ICP code fc ran from 0.66 to 1.34 MHz over the corners, and ss at N = 12 needed the
       top code of the DAC.
     - The model uses the ICP code that the logic's K-to-ICP rule picks from its own counts at that
       corner, and prints the codes to spare at both ends.
     - The model bench (model.bw_lo_mhz, model.bw_hi_mhz and the codes it prints) at every corner; the
       logic bench cases icp_rule_ss and icp_rule_ff.
   * - R19
     - moderate
     - The jitter row rested on the profile's corner lead, sized for nominal fc and gamma, and the
       ring's small swing raised its noise.
     - The model runs the RTL's own ratio sequence at each corner's calibrated fc, adds the ring's noise
       from its impulse sensitivity and .noise, and prints jitter by source.
     - The model bench's model.jitter_ps and its sources at every corner; the phase-noise plot at tt.
   * - R20
     - moderate
     - CI took 63 minutes with a 39-minute transistor loop a corner, and ss and ff could not lock from
       the tt preset.
     - The loop bench runs the two-run split of the specification, section 11, from the codes the RTL
       calibration picks at that corner. The whole transistor run is a make target.
     - The loop bench (loop.locked) at every corner, ``make loop-full`` (doc/design_notes/loop-full-runs.rst),
       and the wall and CPU time that .ci/run prints.
   * - R21
     - moderate
     - The quadrature row judged the CML outputs, while the buffered I/Q skew reached 4.25 degrees on
       rising and 6.06 degrees on falling edges, and the mismatch ran at tt only.
     - The quad bench prints the buffered skew of rising and falling edges, and a make target runs the
       mismatch at ss and ff.
     - The quad bench (quad.skew_rise_deg, quad.skew_fall_deg) and ``make quad-corners``.
   * - R22
     - moderate
     - The mmd bench replayed only ratios 6 to 13, and the FB-to-RATIO path had no timing constraint.
     - The mmd bench adds ratios 6, 14 and 15 back to back. The flow constrains the path both ways.
     - The mmd bench (row mmd_ratio). The flow's rows are pending with the flow.
   * - R23
     - serious
     - Eight bands of 7 to 12% inner span cover about 2.04:1, while the ring's corner spread asks
       2.29:1, so ss had no band for N = 11.
     - The bands step by equal ratios, and a coarse tail trim of 10.7%, walked by the band search as the
       low bit of a four-bit band code, puts a code half a band step above each band. The ring bench
       prints the least overlap of adjacent band codes' inner window ranges over 0.796 to 1.2 GHz.
     - Row window_overlap (ring.window_overlap_pct, at least 0.5%) at every corner
       (doc/design_notes/ring-window-coverage.rst), and the logic bench's trim_code case.
   * - R24
     - serious
     - Compared with the settling run, whose blocks are fitted to the same benches, the model could not
       show a 25% error in K.
     - The transistor cycles start in lock with a known REF phase step and the spread on, count 2·RATIO
       ring cycles in every FB period, and the model predicts the same cycles from the same RATIO
       sequence.
     - loop.model_error_pct and loop.locked at every corner.
   * - R25
     - serious
     - The logic bench has no corners, so it could not use each corner's fits, and committed fits go
       stale.
     - The model bench runs the RTL calibration (Icarus under cocotb) against that corner's fresh fits.
       The logic bench keeps its sequencing cases on synthetic fits in tests/cases/.
     - The model bench's codes and cold start at every corner; logic.failures.
   * - R26
     - serious
     - A printed clock swing does not tie the divider's drive to the ring's, and a committed drive level
       goes stale.
     - The div and quad benches include the ring itself (see R14).
     - The div and quad benches; div.clock_swing_mv.
   * - R27
     - serious
     - The flow draft took 1.25 GHz as the MMD's input and over-constrained the RATIO path three times.
     - The MMD runs on CKI, and FB's fastest period is CKI at the highest band the search reaches over N.
     - The FB clock of the flow's constraints (9.0 ns) and the FB-to-RATIO bound, and the flow bench's
       setup and hold rows (doc/flow.rst).
   * - R28
     - serious
     - The ring moves 3.7 to 5.3 GHz per volt on IB_RING, and the bias block's noise there gave 80 to
       100 ps rms of jitter.
     - IB_RING is filtered where it enters the ring (about 410 kOhm of res_high_po into a MOS gate
       capacitor, a corner of 10.6 to 14.0 kHz). The ring bench takes IB from the bias block.
     - The ring bench (ring.ib_filter_khz, ring.ib_sens_ghz_per_v) and the bias line of the model's
       jitter by source at every corner.
   * - R29
     - moderate
     - The ring's own devices give -88 to -90 dBc/Hz at 1 MHz, 11 to 14 ps rms, where the plan assumed
       -95 dBc/Hz.
     - The ring's noise comes from its impulse sensitivity and .noise at its real swing, white and
       flicker, in the model.
     - The ring line of the model's jitter by source at every corner.
   * - C1
     - serious
     - OE held low during calibration stopped the MMD's clock, since the MMD was clocked from the gated
       output, so every count was 0 and calibration always failed.
     - cml2cmos has a second, ungated output (OUTF) that clocks the MMD. OE gates only the link output,
       and Q's OUTF carries the dummy MMD load.
     - analog/cml2cmos.spice and analog/top.spice; the quad bench's OE check (quad.oe_gate_ok). The
       logic bench counts FB with OE low (cold_start_tt).
   * - C2
     - serious
     - A divider that fails at the search code makes every band fail, so the band search stopped with
       CAL_FAIL before the code search and its fallback could run.
     - When no band passes at code 4, the band search runs again at the other codes and at code 0 last.
       CAL_FAIL only when code 0 finds no band either.
     - The logic bench's search_code_retry and every_ng_code_fails cases.
   * - C3
     - moderate
     - A band accepted at the edge of the window locks a few millivolts from VREF_HI, where offsets of the
       preset buffer and the VHI comparator cause a recalibration every millisecond.
     - Among the passing bands, take the one whose interpolated lock voltage is nearest VREF_MID.
     - The logic bench's nearest_mid case, and ``make preset-mismatch`` (30 samples at tt, ss and ff
       on the schematic): the preset buffer's and window comparators' offsets reach 19.8 mV, so the
       60 mV margin keeps about 40 mV (doc/design_notes/preset-offset-mismatch.rst).
   * - C4
     - moderate
     - The MASH moves FB by up to one output period, so two REF edges can pass with no FB edge in a
       healthy loop at N = 8 and drop LOCK.
     - Drop LOCK at once only after three REF edges with no FB edge.
     - The logic bench's slip_three_edges case.
   * - C5
     - moderate
     - When REF stops, the REF-clocked lock detector freezes with LOCK and OE high, and the REF_LOST flag
       cannot be read.
     - The FB watchdog clears LOCK and OE asynchronously, and LOCK and REF_LOST are pins.
     - The logic bench's ref_lost case.

Review of the drawn divider
---------------------------

Once the logic, the model, the corners and the divider's layout had landed, the design was reviewed
again by runs that the project's benches did not make (R30 to R40): more mismatch seeds on the
extracted divider with one device group's mismatch taken out at a time, the ring-driven divider at
corners the project never ran, an independent ring noise estimate and sequences that the logic bench
did not hold. The plan changed after it was reviewed once more (R41 to R45). Rows whose fix is not
built yet name the work that takes them up, and their figures stay on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R30
     - serious
     - Quadrature error 6.25 deg worst of 30 at tt (rms 2.81 deg). Only 0.16 V pp a side reaches the
       divider's clock gates, so the offsets of the clock pairs and the NG pairs (2 x 1 um) become time
       at a slow crossing. The error falls about as swing^-1.3.
     - A linear CML input stage inside cmldiv gives at least 0.45 V pp a side at the clock gates at
       1.2 GHz at every corner, with NG pairs of about four times the area. Design target 2 deg worst of
       30 at tt, ss and ff.
     - quad_error at tt over 30 samples on the extracted divider, ``make quad-corners`` at ss and ff
       (2.00 and 2.44 deg worst, rms 0.73 and 0.79 deg, tree of 46af60c), and gate_swing_mv printed by
       the quad and div benches (495 to 641 mV pp a side over those samples). The 2 deg design target
       is missed by one ff sample (doc/design_notes/cmldiv-input-stage.rst).
   * - R31
     - serious
     - At ss, 1.89 V, -40 C the div bench judges the I/Q lag from about 7 ns while the divider takes
       10 to 12 ns to reach quadrature, so it reports a one-point NG range and 5 search-code failures.
     - The div bench judges a point only after its lag is steady over a window, with a time-out that
       fails.
     - The project rows div_low_slow_cold, div_high_slow_cold and div_search_code_slow_cold (div bench
       at ss, 1.89 V, -40 C on the extracted divider), which read 1.279 to 1.279 GHz and 5 failures
       on the earlier bench (doc/design_notes/cmldiv-div-bench-settling.rst).
   * - R32
     - moderate
     - The search-code row counts every band code at VREF_HI. At ss, 1.89 V, -40 C band code 15 reaches
       1.59 to 1.66 GHz, above the divider's range, where it miscounts.
     - The row covers only the band codes and voltages that the calibration can visit for N = 8 to 12,
       and the div bench adds a case in which the ring runs above the divider's range and comes back.
     - div_search_code, now on the bands the search can visit (doc/design_notes/cmldiv-div-bench-search-span.rst),
       and the project row div_recovery (the ring at band code 15 and VCTRL at VDD, then band code 0
       at VREF_LO: the divider must divide again within 400 ns) at every corner.
   * - R33
     - serious
     - With VHI held high in lock the sequencer restarts every 2.26 ms for ever, with CAL_FAIL and LOL
       never set and OE low about 56% of the time, because the 1 ms of lock clears the restart count
       on the cycle the alarm fires.
     - The lock time that clears the count restarts with every alarm, so a window restart counts. The
       third restart ends in CAL_FAIL, and STATUS.WINDOW says that the window alarm caused the last
       restart.
     - The logic bench's window_alarm_restarts case (VHI stuck high for 10 ms from lock), which failed
       on the earlier RTL (doc/design_notes/logic-window-alarm-restarts.rst).
   * - R34
     - serious
     - N entered the FB domain with no synchroniser, sampled on every FB cycle during calibration, so a
       write from 11 to 12 could show a torn word (15 among them) for one cycle.
     - N crosses by a toggle handshake. The REF side holds the word and toggles a request, which a
       two-flop synchroniser takes into the FB domain, and the triangle profile loads N only on that
       synchronised request.
     - The logic bench's ratio_write_in_search case (N written 11 to 12 and back at several FB phases
       during the band search, RATIO within 6 to 14), which a zero-delay simulation passes either
       way, and the flow's timing report, in which every crossing is a named exception in the
       constraints (doc/flow.rst).
   * - R35
     - moderate
     - A REF that stopped during the band search was acted on only in the run state, so a band count
       spanning the gap could pick a wrong band. In CTRL.RUN mode a new N never reached the MMD, and a
       new N written in CAL_FAIL was forgotten.
     - A REF loss aborts a calibration in progress, which starts again once REF is back. A new N reaches
       the MMD in every state, and in CAL_FAIL it starts a new calibration.
     - The logic bench's ref_lost_in_search, ratio_in_run_mode and ratio_in_cal_fail cases, which
       failed on the earlier RTL (doc/design_notes/logic-ref-lost-calibration.rst and
       doc/design_notes/logic-ratio-writes.rst).
   * - R36
     - moderate
     - The FB domain was clocked by a gate (fb_falling = !FB), and the REF reset was synchronised twice.
     - The FB-domain registers use the falling edge of FB, and each domain has one reset synchroniser.
     - The flow bench's setup and hold rows (flow.setup_slack_ns, flow.hold_slack_ns) and its clock
       report, and the logic bench's reset test.
   * - R37
     - serious
     - The model-against-transistors row scores 11 reference cycles, under one loop time constant, so a
       model with a quarter of C1 or 0.75 of the pump current can pass.
     - The comparison covers at least 1 us after a step of each sign on transistors, from a warm-up
       long enough for the ring's rate to settle, and short tests show that wrong models score over
       20%.
     - Not built yet. The work on the model's dynamics covers it with loop.model_error_pct and the
       scoring's tests.
   * - R38
     - moderate
     - The cycles run went on to 400 ns although it was placed to end near 286 ns, about 30% of its
       CPU. A negative phase step could not be passed, and nothing checked that REF's first edge came
       after RST was released.
     - The cycles run stops at its placed end and the loop bench fails when the waveform goes past it.
       The sign of the step and the check on REF's first edge come with the model's dynamics work.
     - The loop bench at every corner and the CI CPU time (doc/design_notes/loop-cycles-stop.rst). The
       sign and the first-edge check are not built yet.
   * - R39
     - moderate
     - Jitter at ff N = 9 is 48.3 ps against 50, with 1.7 ps left for the MMD's, PFD's, pump switches',
       divider's and buffers' timing noise and the reference, which the model does not count.
     - The model counts those sources from .noise at their bias points, states the reference noise
       and scales the bias noise like the ring's. Design target 40 ps at every corner.
     - Not built yet. The work on the model's noise covers it with the jitter row by source.
   * - R40
     - moderate
     - The window rows are judged without mismatch, and at ff band code 0 starts at 0.781 GHz against
       the 0.796 GHz that N = 8 needs, with IB_RING spreading 5.96% one sigma.
     - The band plan keeps its window margin over IB_RING's mismatch, run over 30 samples at ss and ff
       by a make target.
     - ``make ring-window-mismatch`` (benches/ring_mismatch.toml). It was run at ff only, where 3 of
       30 samples miss, so ring_window_mismatch stays pending (doc/design_notes/ring-window-mismatch.rst).
   * - R41
     - serious
     - A separate clock buffer large enough for the swing slows the ring 4.8 to 5.6%, so band code 15
       at ss falls under 1.2 GHz.
     - The divider's input stage loads the ring by at most 25 fF a side at 1.2 GHz, Miller included,
       and the ring rows are run again with the new load.
     - The ring bench's rows with the redrawn divider as its load, and the div bench's cin_ff
       (21.16 fF at tt on the extracted divider, against 18.93 fF before the stage). The stage
       took band code 15's top at ss from 1.253 to 1.240 GHz on the schematic
       (doc/design_notes/cmldiv-input-stage.rst).
   * - R42
     - serious
     - A separate buffer block would change what drives the divider in the specification's divider row,
       and would stay a schematic with estimated wiring.
     - The clock amplifier is the divider's own input stage, drawn and extracted with cmldiv, and both
       layout faults are made again on the new layout.
     - The div rows on the extracted divider, signoff/cmldiv.toml, and the faults ng_tail_contact
       and ng_diode, both made again on the new layout script
       (doc/design_notes/cmldiv-layout-input-stage.rst).
   * - R43
     - serious
     - The duty misses at ss (47.38%) and ff (53.41%) come from load and buffer mismatch on top of a
       systematic shift (49.25% at ss, 50.87% at ff).
     - Centre the shift over corners and cut the load and buffer mismatch. Design target 50 +/- 1.5% in
       30 samples at tt, ss and ff.
     - duty_low and duty_high at tt, and ``make quad-corners`` at ss and ff (48.88 to 51.27% and
       49.22 to 51.66%, tree of 46af60c). The buffer's threshold now follows its own replica, which
       brings the no-mismatch duty to 50.0% at tt and ss and 50.5% at ff
       (doc/design_notes/cml2cmos-duty-corners.rst).
   * - R44
     - serious
     - At ff band code 0 clears N = 8's need by 1.9% and one sigma of IB_RING moves it 2.5%, so about
       22% of ff dies could not calibrate N = 8, and about 10% at ss for N = 12.
     - Cut IB_RING's mismatch at its source and hold three sigma of window margin at both ends, run
       over 30 samples at ss and ff.
     - The bias core's PMOS pair and mirror and IB_RING's diode have nine times their area, which
       cuts IB_RING's sigma as the ring sees it from 4.50 to 1.96% (doc/design_notes/bias-ring-mismatch.rst).
       Three sigma is not held at ff (ring_window_mismatch, pending). A band plan with a 94.9 fF
       band-0 capacitor held 4.00 sigma at ff and 5.97 sigma at ss over 30 samples each (c315616), but
       it moved the jitter at ff and N = 8 to 50.5 ps and was taken back
       (doc/design_notes/ring-window-mismatch.rst).
   * - R45
     - moderate
     - A comparison over several loop time constants at both signs at every corner costs about as much
       as the transistor run that the two-run split took out of CI.
     - CI keeps the short cycles at every corner, and adds one row at tt on a cycles run of at least
       1 us with a step of each sign. A make target runs it at ss and ff, and the CPU comes from the
       stopped cycles run (R38).
     - Not built yet. The work on the model's dynamics covers it with the dynamics row at tt and the
       recorded runs at ss and ff.
