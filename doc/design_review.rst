Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases
through it by hand. A second reading of the plan and the specification added cases S1 to S3. Each row
below gives the failing case, its severity, the fix taken and the test or run that covers it. A row whose
test belongs to a part that is not built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff_cold (tau_c = 6 ps, TDC range +-24 ps) a settling run preset 0.5% off frequency walks the fb
       edge 20 ps a cycle while the saturated loop removes 6 ps, so the error passes one output period
       (a slip) and the window is first held after 116 cycles.
     - blocker
     - The settling run starts from the error that acquisition leaves (2.5 MHz plus half an LSB) with
       half the coarse range of phase error. The filter has an acquisition gear. Loss of lock is armed
       only after lock, and a capture unit steers frequency from short counts while D is saturated.
     - Settling run of the loop bench at every corner (``settle_locked``, ``settle_slips``). The preset
       sweep of +-0.2, +-0.5 and +-1% on the model, lock_detect and capture are not built yet.
   * - R2
     - alpha f_ref / 2 pi is the crossover, not the -3 dB point, and the loop delay was left out. With
       alpha = 1/4 the bandwidth is 14.6 MHz at d = 0 and 21.7 MHz at d = 1, so bandwidth and peaking
       fail.
     - blocker
     - Tracking gains alpha = 1/8 and beta = 1/256 designed in the z-domain with the RTL's delay d = 1:
       7.8 MHz and 1.4 dB.
     - ``tests/test_loop_response.py`` checks H(z) against 14.6 MHz and 1.3 dB (alpha = 1/4, d = 0) and
       7.8 MHz (alpha = 1/8, d = 1). ``tests/test_logic.py`` checks that a TDC step reaches the DCO word
       after exactly one cycle. Bandwidth on the model is not built yet.
   * - R3
     - With 1 ps steps and the real device counts the benches needed about 420 CPU minutes, and the
       ff_cold settling run alone took 44 minutes.
     - blocker
     - Each bench measures only what it needs. The settling run keeps the DCO and divider behavioural and
       runs 40 reference cycles. The settling and ten-cycle runs of a corner run side by side.
     - The loop bench prints the CPU time of its fits and of each run (``fit_cpu_s``, ``settle_cpu_s``,
       ``tx10_cpu_s``).
   * - R4
     - With an integer fine code the proportional step is 0.16 LSB per TDC step, so inside the lock
       window the loop acts as a relay and limit-cycles beyond the window at ff.
     - major
     - First-order sigma-delta dither on 6 fractional bits of the word, in the fb_clk domain.
     - ``tests/test_logic.py``: the dither's average equals the fractional word within 1/64 LSB over 64
       cycles. The 10,000-cycle hold on the model is not built yet.
   * - R5
     - A one-way TDC calibration walk took the residual frequency error into the slope, so the step
       came out 37 to 50% off.
     - major
     - Walk +m then -m LSB and take half the difference of the fitted slopes.
     - tdc_cal is not built yet.
   * - R6
     - Started in lock, the ten-cycle transistor run may never move the DCO word, and then shows no
       correction of either sign.
     - major
     - At cycle 1 the reference is delayed by 2 tau_c through its source. The word must move with the
       right sign within d + 1 cycles, the fb edge must close part of the gap by cycle 6, and every
       reference cycle must count N output cycles.
     - Ten-cycle run of the loop bench (``tx10_sign_ok``, ``tx10_gap_closed``,
       ``tx10_count_errors``). The planted sign inversion ``tests/faults/word_sign.patch`` fails the
       sign and gap checks (recorded in ``doc/faults.rst``).
   * - R7
     - Illegal ratio writes set M = 13 or wrapped div_m, and a ratio write just after a drift band
       switch corrupted the relearned offset.
     - major
     - Accept only 16 to 24 in steps of 2 when reachable with a code inside 8-54, cancel pending band
       work on a ratio step, reject relearned offsets more than 4 LSB from the table.
     - Ratio register and drift tracking are not built yet.
   * - R8
     - y = G_b (alpha D + beta sum D) scales the integrator by G_b, so a mode change moved the code by
       4 LSB.
     - major
     - Integrator kept in DCO-code units: I += G_b beta D and y = G_b alpha D + I.
     - ``tests/test_logic.py``: with D = 0 a change of G_b leaves the code unchanged. Mode changes on the
       model are not built yet.
   * - R9
     - A model fitted at one temperature per corner makes no band switch in the ramps.
     - major
     - The model bench measures bands and tau_c at 0 and 100 C and interpolates.
     - Model bench not built yet.
   * - R10
     - Six band bits with 42 LSB steps cover the corners only if f_ff / f_ss at one code is at most
       2.25, while the spread gives 2.5 to 2.7.
     - major
     - Seven band bits with a band step of at most 30 LSB.
     - The DCO subcircuit has seven band bits. The dco bench rows are not built yet.
   * - R11
     - A band offset two counts wrong kicks the phase by 24 to 26 ps at a drift switch.
     - major
     - Learn the offsets to neighbouring bands in lock from the settled integrator.
     - Drift tracking is not built yet.
   * - R12
     - The TDC-to-word path must finish before ref falls, and the flow did not time it.
     - minor
     - The flow's constraints give the TDC outputs an arrival of ref + 1.4 ns. The gains hold at d = 2.
     - The flow is not built yet.
   * - S1
     - At ff_cold the +-6 step lock window is +-4.5 ps. At the 5 ps rms jitter limit about 37% of cycles
       fall outside it, so a 32-cycle run inside the window almost never happens and the lock flag does
       not rise although the loop has settled. The noiseless runs cannot show this.
     - major
     - lock_detect is to declare lock when the mean of D over 32 cycles is inside the window and no
       cycle saturated. cold_start is to run with random phase noise at the jitter limit.
     - lock_detect and the model are not built yet (pending row ``review_lock_window_noise``).
   * - S2
     - A second drift move, or the first after a ratio step, uses the raw band table. One count over
       2048 cycles is 2.44 MHz, so a band difference can be 4.9 MHz wrong, a kick of about 24 ps against
       the 20 ps limit.
     - major
     - band_search is to measure each adjacent-band offset at the switching codes over at least 8192
       cycles before lock. The ramp is to cross three or more bands with worst-case count errors.
     - Band search and drift tracking are not built yet (pending row ``review_band_offset_count``).
   * - S3
     - A ratio change after the die has warmed pre-steps from the cold table scaled by the drift at
       5.0 GHz. An error above about 9.5 MHz saturates the TDC at ff_cold and sends the loop back to an
       8 us acquisition. The model has temperature data only near 5.0 GHz.
     - major
     - The model bench is to measure the bands around all five output frequencies at both ramp ends.
       ratio_settle and ratio_slips are to run after a ramp in each direction without recalibration.
     - Ratio stepping and the model are not built yet (pending row ``review_ratio_after_ramp``).
