Design review
=============

The plan was reviewed before design work by readers who had no part in it and who worked concrete cases
through it by hand. A second reading of the plan and the specification added cases S1 to S3, and a
review of the first closed loop on transistors added V1 to V11. Each row below gives the failing case,
its severity, the fix taken and the test or run that covers it. A row whose test belongs to a part that
is not built yet says so, and the part stands in ``signoff/pending``.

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
       half the coarse range of phase error. The filter has an acquisition gear and, once calibration
       is done or in manual start, a saturation gear from the first saturated update, boosted after a
       fast entry (U6). Loss of lock is armed only after lock, and a capture unit steers frequency from
       short counts while D is saturated.
     - Settling run of the loop bench at every corner (``settle_locked``, ``settle_slips``). Logic bench
       cases ``lock_loss`` and ``capture`` (1% frequency step, relock within 1000 cycles with the gear
       acting). At d = 2 the model bench's ``preset_range_mhz`` is 50 MHz at tt: manual-start presets of
       +-0.2%, +-0.5% and +-1% with the first edge 2 tau_c early or late lock with no slip, the 1% ones
       peaking at 132 to 139 ps (model bench at tt on commit 830442e, model fitted to transistor runs
       at that corner), and 50 MHz at ss_hot; at ff_cold it is 25 MHz, since the 1% fast preset with the
       first edge early slips (U6, open). A 2% preset does not fit one band's fine range.
   * - R2
     - alpha f_ref / 2 pi is the crossover, not the -3 dB point, and the loop delay was left out. With
       alpha = 1/4 the bandwidth is 14.6 MHz at d = 0 and 21.7 MHz at d = 1, so bandwidth and peaking
       fail.
     - blocker
     - Tracking gains alpha = 1/8 and beta = 1/256 designed in the z-domain with the RTL's delay, d = 2
       since the D register of T3: 9.5 MHz and 1.6 dB (7.8 MHz and 1.4 dB at the earlier d = 1).
     - ``tests/test_loop_response.py`` checks H(z) against 14.6 MHz and 1.3 dB (alpha = 1/4, d = 0),
       7.8 MHz (alpha = 1/8, d = 1) and 9.50 MHz and 1.64 dB (alpha = 1/8, d = 2). ``tb_delay`` checks
       that a TDC step reaches the fine code two cycles later, and the logic bench's ``r2_delay`` case
       does the same around the model.
       ``bandwidth`` and ``peaking`` on the model with the RTL's timing at every corner.
   * - R3
     - With 1 ps steps and the real device counts the benches needed about 420 CPU minutes, and the
       ff_cold settling run alone took 44 minutes.
     - blocker
     - Each bench measures only what it needs. The settling run keeps the DCO and divider behavioural and
       runs the 40 reference cycles that the agreement reads. The settling and ten-cycle runs of a
       corner run side by side. The sign-off's CPU cut (review row T7) trimmed the lines, dropped the
       in-bench convergence reruns and cut each bench's conversions to what its figures read.
     - Every bench prints ``cpu_s``, and the datasheet's CPU section lists them by bench, part and
       corner with the planted-fault reruns. In the sign-off run of commit bd9be53 the benches printed
       28,092 CPU seconds; the figures after the cut are in the datasheet. Open until the whole
       .ci/run is under 12,000 CPU seconds (``ci_cpu_budget`` in ``signoff/pending``).
   * - R4
     - With an integer fine code the proportional step is 0.16 LSB per TDC step, so inside the lock
       window the loop acts as a relay and limit-cycles beyond the window at ff.
     - major
     - First-order sigma-delta dither on 6 fractional bits of the word, in the fb_clk domain.
     - ``tests/test_logic.py``: the dither's average equals the fractional word within 1/64 LSB over 64
       cycles. The model bench holds lock for 10,000 cycles with the fine step scaled to a 4 MHz LSB
       at every corner (``hold_locked``, ``hold_dither_error_lsb``): no drop or slip, dither error
       0.010 to 0.014 LSB in 64-cycle windows, phase 0.92 to 0.93 ps rms (model bench runs at tt, ss_hot
       and ff_cold on commit 8395a4c).
   * - R5
     - A one-way TDC calibration walk took the residual frequency error into the slope, so the step
       came out 37 to 50% off.
     - major
     - Walk +m then -m LSB and take half the difference of the fitted slopes.
     - Logic bench cases ``r5_tau6_*`` and ``r5_tau13_*``: the model DCO preset +-2.44 MHz and +-1/2 LSB
       at tau_c 6 and 13 ps, the calibrated step within 1.1% (sweeps of 12 recalibrations within 1%).
       With phase noise at the jitter limit six recalibrations spread +0.8 to +16% on one seed; R5 is
       stated noiseless, so that spread is printed, not judged.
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
     - Logic bench ``illegal_ratio`` (writes 0, 14, 15, 17, 25, 26, 30, 31 leave ratio, div_m, band and
       code unchanged and set ratio_error) and ``ratio_after_drift`` (a write 10 cycles after a drift
       switch cancels the relearn). The planted fault ``ratio_odd`` must fail this bench.
   * - R8
     - y = G_b (alpha D + beta sum D) scales the integrator by G_b, so a mode change moved the code by
       4 LSB.
     - major
     - Integrator kept in DCO-code units: I += G_b beta D and y = G_b alpha D + I.
     - ``tests/test_logic.py``: with D = 0 a change of G_b leaves the code unchanged. Logic bench
       ``mode_change``: each way at codes 8.8, 31.8 and 54.2, integrator step under 0.002 LSB, lock held.
   * - R9
     - A model fitted at one temperature per corner makes no band switch in the ramps.
     - major
     - The model bench measures bands and tau_c at 0 and 100 C and interpolates.
     - The model bench measures the bands near all five ratios and tau_c at 0 and 100 C at its corner's
       process and supply, and reports the band switches of each ramp (5 to 10 each way).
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
     - Logic bench ``drift_switch`` (relearned 24.95 LSB against 25.00 in the table, 3.7 ps peak) and
       the model bench's ramps (``ramp_phase``).
   * - R12
     - The TDC-to-word path must finish before ref falls, and the flow did not time it.
     - minor
     - The flow's constraints give the TDC outputs an arrival of ref + 1.4 ns. The gains hold at d = 2.
     - flow/constraint.sdc sets that arrival. The flow run outside CI (make flow on the RTL of commit
       105a372, stopped in detailed routing) missed it by 3.59 ns at the slow corner after global
       route, from therm_f through the decode and the filter's multiply and adds to the falling edge,
       so the word path is open (``flow_setup`` pending). d = 2 with a pipeline stage is the fix.
       With D registered (T3) and the kit's adder map left out of synthesis, flow run C (datasheet,
       Logic implementation; outside CI) meets the TDC word's path at the slow corner, whose worst
       setup path is then fb_started to fine[60] with +0.078 ns. The ``flow`` bench of the sign-off
       run of commit 233eb50 gives the same and meets ``flow_setup``.
   * - S1
     - At ff_cold the +-6 step lock window is +-4.5 ps. At the 5 ps rms jitter limit about 37% of cycles
       fall outside it, so a 32-cycle run inside the window almost never happens and the lock flag does
       not rise although the loop has settled. The noiseless runs cannot show this.
     - major
     - lock_detect is to declare lock when the mean of D over 32 cycles is inside the window and no
       cycle saturated. cold_start is to run with random phase noise at the jitter limit.
     - lock_detect judges the 32-cycle mean. The model bench's cold start runs with reference and DCO
       noise that give 4.9 to 5.2 ps rms of phase error (``cold_locked`` at every corner), and the
       logic bench's ``noisy_lock`` holds lock for 4000 cycles at 4.97 ps rms.
   * - S2
     - A second drift move, or the first after a ratio step, uses the raw band table. One count over
       2048 cycles is 2.44 MHz, so a band difference can be 4.9 MHz wrong, a kick of about 24 ps against
       the 20 ps limit.
     - major
     - band_search is to measure each adjacent-band offset at the switching codes over at least 8192
       cycles before lock. The ramp is to cross three or more bands with worst-case count errors.
     - band_search counts each adjacent-band offset four times over 8192 cycles. The model bench's ramps
       cross 5 to 10 bands each way with even bands skewed +0.61 MHz and odd bands -0.61 MHz during the
       search. The ramp fails at ss_hot (``ramp_phase``, pending), at a ratio step, not at a band switch.
   * - S3
     - A ratio change after the die has warmed pre-steps from the cold table scaled by the drift at
       5.0 GHz. An error above about 9.5 MHz saturates the TDC at ff_cold and sends the loop back to an
       8 us acquisition. The model has temperature data only near 5.0 GHz.
     - major
     - The model bench is to measure the bands around all five output frequencies at both ramp ends.
       ratio_settle and ratio_slips are to run after a ramp in each direction without recalibration.
     - The model bench runs every one-step ratio change after the ramp each way (``ratio_settle``,
       ``ratio_slips``). The band table holds 96 entries over 3.65 to 6.6 GHz, and a saturation gear
       pulls a pre-step error back once calibration is done. ratio_settle is counted from the register
       write; a write reaches the divider in 44 cycles, and the steps settled in 248, 384 and 192 ns
       (tt, ss_hot, ff_cold) with no slip (model bench in the sign-off run of commit bda5310). After the hot ramp the ss_hot steps still reach 30 to 47 ps of
       phase error, because one drift figure scales every band.
   * - V1
     - tt settling run: D stuck at -12 for 8 cycles while fb moved 3 ps, then alternating -4/+4: a limit
       cycle across a TDC gap. The residue mux read undecided arbiters, the residue offset followed the
       arbiters' setup time, the amplifier had its own offset, and its capture was armed at a fixed delay.
     - blocker
     - Mutex arbiters with latched bits, one-hot residue selection from the latched bits opened 3 tau_c
       after the stop, a replica NOR and real dummy gates in the stop path (the 0.19 fF trim on za is
       gone), identical start paths and loads in the amplifier, capture armed from ring B's own edges,
       and one warm-up conversion in every bench.
     - tdc bench in the sign-off run of commit 5270143: code 8n+7 never occurs and 8n+0 is up to 2 steps
       wide (residue offsets of -0.35, -0.35 and -0.48 ps and an amplifier gain near 9), and at ss_hot one
       point on a bin boundary reads code 39 between 29 and 32 (not monotonic). Pending rows
       ``tdc_missing_codes``, ``tdc_widest_code`` and ``tdc_monotonic``. The settling runs of the same
       sign-off lock at cycles 18, 19 and 21 (tt, ss_hot, ff_cold) with ``settle_limit_cycle_steps`` of
       3, 1 and 2, and then sit at D = -4 (code 8n+0) rather than at 0.
   * - V2
     - The switched amplifier cells were twice the unit, so the gain of 8 rested on a balance of device
       and parasitic capacitance.
     - major
     - Eight identical tri-state unit cells a stage with the enables next to the rails. The period ratio
       is 7.76 to 8.00 at the three corners.
     - ``ta_gain`` under seeds 1 to 8: 50.1, 200.6 and 56.5% (tt, ss_hot, ff_cold, sign-off run of commit
       5270143), from skew between the n-side and p-side enable lines (ideal matched lines gave local
       gains of 7.0 to 8.5). Pending after the attempts listed in ``doc/failures.rst``.
   * - V3
     - TSPC arbiters with no regeneration; a fine bit resolved 1.96 ns after ref.
     - major
     - Cross-coupled NAND mutex with tap and stop through identical gates, and a latch that holds the bit.
     - Arbiter deck of the tdc bench at ss_hot: 17 to 66 ps for gaps of 10 to 0.1 ps. Every bit settles
       within 993 ps of ref at ss_hot, against 1.4 ns.
   * - V4
     - tau_c was 15.1 ps at ss_hot against 13 ps.
     - major
     - Buffer cell at 3 and 4 fins.
     - tdc bench: tau_c 12.34 ps at ss_hot and 6.81 ps at ff_cold, ``fine_step`` 1.59 ps at ss_hot.
   * - V5
     - Runs holding the TDC stopped with "timestep too small" at steps of 5 ps or more, and the residue
       read about 0.4 ps short at the default chgtol.
     - major
     - chgtol 1e-18 in the TDC decks and in the settling run with a 20 ps largest step, 1e-16 in the
       ten-cycle run (it judges signs and counts). Every loop deck sets xtrtol, since ngspice otherwise
       cuts trtol to 1 for the whole circuit once it holds the logic's bridges. Causes in
       ``doc/failures.rst``.
     - ``make convergence`` reruns the TDC decks at half the step and at a tenth of chgtol, once a
       corner outside CI (datasheet, time step and tolerance, names the run); the in-bench reruns
       were dropped from the sign-off. Settling run CPU per corner in the datasheet's CPU section.
   * - V6
     - DCO fine LSB 4.92 MHz at ss_hot against 4 MHz.
     - minor
     - Refitted fine bank: at most 3.70 MHz at 5 GHz (ss_hot). The LSB is brought down, so the dither
       term of the noise budget uses the measured LSB.
     - dco bench ``lsb_mhz_5g`` at every corner. The model bench's ``jitter_dither_ps`` carries the
       fitted LSB through the loop (0.46 ps at tt in a model bench run on the tree of commit 4e9ea14,
       an estimate).
   * - V7
     - The benches named the kit's model path literally.
     - minor
     - ``benches/spice.py`` takes it from PDK_ROOT and fails without it.
     - ``tests/test_spice.py`` (no PDK_ROOT, and a kit root named nokit, both fail).
   * - V8
     - DCO devices drawn at l=40n on a kit with one gate length.
     - major
     - Four-high stacks of 20 nm slvt devices, band plan refitted.
     - dco bench rows ``dco_low``, ``dco_high``, ``dco_overlap`` at every corner.
   * - V9
     - refrx node x swung -0.23 to +0.97 V at ff_cold.
     - major
     - Rf 1 Mohm and 3 fF from x to ground, so Rf (Cc + Cx) is 4 to 8 reference periods.
     - refrx bench over 40 cycles: x from 0.017 to 0.718 V at ff_cold. Rows ``refrx_delay`` and
       ``refrx_edge``.
   * - V10
     - A new div_m landing 3 to 8 DCO periods after fb_clk miscounted one cycle.
     - major
     - A program latch in the divider passes div_m while mod2 is low and holds it while the cells read it.
       A div_m sent on one fb_clk edge counts from the next, so the logic sends div_m one update ahead
       of band and code. The logic must give div_m within 8 top-code DCO periods of fb_clk (0.68 ns at
       ff_cold), which the flow's constraints will bound.
     - dco bench ``divider_step_errors`` (every one-step change up and down, div_m 10 ps and 8 periods
       after fb_clk): 0 at every corner.
   * - V11
     - Three ngspice runners, three edge-crossing helpers and three deck styles.
     - minor
     - One runner (``benches/spice.py``), one measure module, decks in ``benches/decks`` with %KEY% fields.
     - Every bench after the change; ``tests/test_spice.py``.

Wire loads and crossings
------------------------

Doubled wire loads stand in for layout, and the block benches ran once at the crossings of the ranges
(``make crossings``). Each case below is a margin or crossing that moved a figure past its limit or close
to it. The figures are from the schematic on transistors, pre-layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - M1
     - At wire_ff 0.30 the TDC misses 4 codes at tt, ss_hot and ff_cold, and its widest code is 2.58,
       2.07 and 2.50 steps against 2. At 0.15 tt and ff_cold met the widest code.
     - major
     - Not mended: the same residue offsets as ``tdc_missing_codes`` (V1). Listed as
       ``margin_tdc_wire2x`` in ``signoff/pending``.
     - ``doc/margins.rst``: tdc bench at tt and ff_cold with wire_ff 0.30 outside CI, and the ss_hot
       row ``fine_step_wire2x`` run in CI.
   * - M2
     - The amplifier's wrap bound at wire_ff 0.30: the largest residue against 0.8 of the fast-ring
       period.
     - minor
     - None needed: the margin stays 21.2 ps or more (ff_cold) at both wire loads.
     - ``doc/margins.rst``, ring periods from the tdc bench's nominal amplifier run.
   * - M3
     - The fine step at ss_hot with wire_ff 0.30 is 1.849 ps against 2.0, 0.15 ps of margin.
     - minor
     - None taken; the row ``fine_step_wire2x`` is a stretch row run in CI.
     - tdc bench at ss_hot with wire_ff 0.30 in CI.
   * - M4
     - The DCO at wire_ff 0.30: fmax 6.75 GHz at ss_hot, fmin 3.60 GHz at ff_cold, fine LSB at most
       3.50 MHz.
     - minor
     - None needed.
     - Rows ``dco_high_wire2x`` and ``dco_low_wire2x`` in CI, dco bench at tt with wire_ff 0.30 outside CI.
   * - X1
     - At three of the four crossings the TDC misses 1 or 2 codes, its widest code reaches 2.06 steps
       (slow and cold), and the amplifier's gain error is 46 to 75%.
     - major
     - Not mended: the causes of ``tdc_missing_codes`` and ``ta_gain``. Listed as ``crossing_tdc`` in
       ``signoff/pending``.
     - ``make crossings``, ``doc/crossings.rst``.
   * - X2
     - With fast devices and R and C at 1.15 (ff, 0.735 V, 0 C) the amplifier's gap stops near one
       fast-ring period (34 ps) once the residue passes about 4 ps and then reads -101 to -201 ps: 7
       missing codes, a code that falls back, and a gain error of 3188%.
     - blocker
     - Not mended yet. arm_n discharges in the stalled switch-over window and can stop at its
       inverter's trip point, so ring A captures one slow period late. An arm from ring B's first n3
       rise after the switch captures cleanly on the amplifier alone at four corners and waits for the
       tdc, loop and model benches. Listed as ``crossing_tdc_ff_rc_high`` in ``signoff/pending``.
     - ``make crossings`` (run ``ff_rc_high``), ``doc/crossings.rst``.
   * - X3
     - The DCO, divider, receiver and fine-step rows at the crossings.
     - minor
     - None needed: every such row is met, with the DCO spanning 1.69 to 7.51 GHz at slow and cold and
       3.00 to 9.91 GHz at fast and hot with 0.665 V.
     - ``make crossings``, ``doc/crossings.rst``.


Review of the calibrating loop
------------------------------

The project as it stood after the logic, model, corner, noise and flow work was read once more, with
one reader hunting faults between the blocks and a rerun of the whole sign-off on a clean clone. Rows
T1 to T9 give what that reading found. A row that is still open names the part that is to close it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The amplifier's local gain runs from about 11.5 near zero residue to 4.5 at tau_c at tt, and
       4.2 to 12.2 under seeds 1 to 8 (errors of 42 to 52% at the three corners). The switch fires
       from ring B's own n2b, sn and nx start one inverter after swn, stage 1's n-side enables are
       separate lines per ring, and an off cell's stack node floats.
     - blocker
     - Improved, open. Every switched cell of both rings, stage 1 included, now runs from one pair of
       lines (sn, swn); stage 1's cells carry the run gate in their stacks, and swn's driver takes an
       always-on pass gate against the extra inverter on sn. Ideal-line runs showed that the transfer
       bends by about 3 local-gain units per picosecond of lag between the lines and that the cells'
       own mismatch gives about 19% at tt with ideal lines; ramps long enough to average the lag out
       put the capture in the ramp's tail, and tying an off cell's stack node bent the transfer more
       (``doc/failures.rst``, three attempts on the rebuilt design). The sign-off run of commit
       c1db394 reads 30.8, 41.1 and 28.0% at tt, ss_hot and ff_cold (transistors) (47.0, 41.3 and 53.8% before). ``ta_gain`` stays in
       ``signoff/pending`` with that cause; closing it needs p and n enables that follow one current
       and a larger always-on cell.
     - tdc bench, ``ta_gain_error_pct`` at every corner, seeds 1 to 8.
   * - T2
     - The fine line covers exactly one coarse bin, so codes 8n+7 never occur and 8n+0 is up to 2.06
       steps wide, and the amplifier's own 8% tolerance would move a bin's end by 0.64 step.
     - major
     - Open until ``make crossings`` has run on the redundant TDC. The fine line has ten stages, the stop residue path lags the tap by about
       τc/5 (one fine step of redundancy and the chain's own offset), and the decode gives D = 8(c - 4)
       + (f - 5). The coarse line holds its thermometer bits at the residue edge, so a boundary arbiter
       that resolves after the selection cannot put one bin's residue under the next bin's count. The
       sign-off run of commit c1db394 reads no missing code, a widest code of 1.5 steps and a monotonic sweep at tt, ss_hot and
       ff_cold, and the same at ss_hot with doubled wire loads (transistors). The crossings have not been rerun on it
       (``crossing_tdc`` and ``crossing_tdc_ff_rc_high`` stay pending).
     - tdc bench, ``missing_codes`` and ``widest_code_steps`` at every corner and at the crossings.
   * - T3
     - After global route the TDC word's path through decode, multiply and two clamped adds misses
       the falling ref_clk edge by 3.59 ns at the slow corner, so the loop delay d = 1 that the RTL,
       the model and the noise budget assume cannot be built.
     - blocker
     - Closed. D and the saturation flag are registered on the falling edge after the decode, so
       the multiply and the clamped adds have a whole period to the word's falling edge, and d = 2 in
       the RTL, the model bench, the noise budget, the loop bench and the tests alike. The tracking and
       acquisition gains keep their values: 9.50 MHz and 1.64 dB, and 25.2 MHz and 3.51 dB for 24
       cycles, in the z-domain at d = 2. The saturation gear, which never relocked at d = 2 with alpha =
       1 and beta = 1/8, now pulls by half the TDC range with beta = 1/32 (largest linearised pole
       0.969), and tdc_cal pairs each D with the code two cycles back.
     - Model bench runs at tt, ss_hot and ff_cold on commits 1661d88, a0ce9c2 and 2351adf (model):
       bandwidth 9.55, 8.68 and 9.98 MHz and peaking 1.58, 1.67 and 1.60 dB against 9.50 MHz and 1.64 dB
       in the z-domain, so the bench's model has the RTL's delay. At 20 ps the fallback tones took the
       error past the coarse range at ff_cold (19.04 MHz), so they are now two coarse steps at the
       corner's τc, and the reruns on commits 1f1ce23, 94c5cac and 0afdef2 read 8.86, 7.84 and 8.99 MHz
       with every model row met. Loop bench at tt on commit 0afdef2 (transistors): locked, settled in 13
       cycles with no slip and 2 steps peak to peak in the tail, the ten-cycle run with no count error
       and the word's sign right within d + 1 cycles, model_agreement 16.4% (6.4% at d = 1), 1,762 CPU
       seconds. Logic bench on commit 1f1ce23: every case met, the gear cases ``gear_tau6``,
       ``gear_tau8p9`` and ``gear_tau13`` among them. ``make flow`` outside CI: on commit 159f465 the
       routed slow corner missed by 2.41 ns from the rising-edge register bank to the filter's word;
       commit f9dcb6a takes those settings on the falling edge and sums the word beside the
       integrator, and after global route the path from D to the word has +0.29 ns at the slow corner.
       ``flow_setup`` stays pending on the register read port (-0.78 ns) and the ratio step's divider
       (-0.13 ns). Commit c4fee39 registers the read port and halves the divider's step; after the
       TDC word to D missed by 0.121 ns on commit 830442e through a HAxp5 half adder of the kit's
       adder map, the map is left out, and flow run C routes with +0.078 ns at the slow corner and
       +0.361 ns at the fast one (outside CI), as does the ``flow`` bench of the sign-off run of
       commit 233eb50, which meets ``flow_setup``.
   * - T4
     - In lock the loop sees the TDC's local step near D = 0, which the amplifier's local gain sets,
       while the calibration corrects the step averaged over about two bins: a loop gain of 0.53 to
       1.53 under seeds.
     - major
     - Closed. The tdc bench finds D = 0 on each seed's amplifier transfer (the gap from 5 to 6 tau_c
       with the redundant decode), takes the local gain there over the 8 codes a bin that the
       calibration measures, and runs alpha = 1/8 and beta = 1/256 scaled by it through the z-domain
       loop at d = 2. With the rebuilt amplifier the sign-off run of commit c1db394 reads 8.96 to 10.51 MHz at tt, 8.22 to 9.62 MHz at ss_hot and 8.61 to 12.16 MHz at
       ff_cold, with peaking of at most 1.74 dB (transistors),
       so ``bandwidth_mismatch_min``, ``bandwidth_mismatch_max`` and ``peaking_mismatch`` are met at
       every corner (6.12 to 15.38 MHz at tt before).
     - tdc bench, ``bandwidth_mismatch_min_mhz``, ``bandwidth_mismatch_max_mhz`` and
       ``peaking_mismatch_db`` at every corner, seeds 1 to 8.
   * - T5
     - ``model_agreement`` compares the settling run with a uniform TDC at the fitted step, one band
       and 25 C, not with the model whose figures sign the bandwidth, jitter, ramp and ratio rows.
     - major
     - The loop bench now runs the model bench's own fits at the corner (``fit_blocks``) and its
       noiseless parameters (``model_parameters``), the same file that the model bench signs with,
       and the model starts from the settling run's error with its own band, its own lock code plus
       the acquisition error and its own gain. At tt this reads 11.6% against the 6.4% of the
       uniform TDC, and the fits add 567 CPU seconds at tt (loop bench runs at tt on commits
       5ce935a and 7ec36d7, transistors).
     - loop bench, ``agreement_pct`` at every corner. With d = 2 (commit f9dcb6a) it reads 15.9% at
       tt and 29.6% at ss_hot: the model starts with the nominal acquisition error (its phase falls
       2.3 ps in the first cycle) where the settling run at ss_hot starts with about 0.5 MHz (0.4 ps),
       so ``model_agreement`` stands in ``signoff/pending`` until the model starts from the settling
       run's measured frequency error. The sign-off run of commit 601411a reads 15.9%, 29.6% and
       23.7% at tt, ss_hot and ff_cold; U2 brings it to 15.1, 15.5 and 11.3%.
   * - T6
     - The band table holds 96 entries of 46 bits (4,416 of 5,817 flip-flops), so the stock flow left
       2,700 routing violations after two passes and the logic's power is above the analog blocks'.
     - blocker
     - Closed. The table now holds one entry per legal ratio
       (band, code and K_b) and one offset pair per carry level of the binary band bank, 335
       flip-flops, and the logic synthesises to 1,873 flip-flops against 5,826 (``logic_flops``, logic
       bench on commit 22565dd, every case passed), 1,891 with the D register and reset synchronisers
       of T3 and T8 and 1,920 with the filter's falling-edge settings (commit f9dcb6a). The model bench
       on commit 22565dd meets all 13 of
       its rows at tt, ss_hot and ff_cold, as the last sign-off run did: ratio_settle 148, 168 and
       172 ns (248, 396 and 192 before), ramp_phase 10.1, 10.5 and 10.3 ps (10.2, 11.6 and 9.3), no
       slips or lock drops, the same band switches on the ramps (one fewer down at tt) and a cold
       start of 1.7 to 1.9 ms instead of 5.6 to 12.3 ms. The steps just after the ramp to 100 C land
       up to 6 LSB from the locked code (3.3 before), with phase peaks up to 67 ps at ss_hot, inside
       the slip limit. Closed: the flow runs in CI as the sign-off's ``flow`` bench, and in the
       sign-off run of commit 233eb50 it routed the RTL with the clock gates with no violation,
       +0.078 ns of setup slack and +16.7 ps of hold slack over both corners, 1,989 flip-flops and
       32,306 logic cells, and 1.50 mW at the typical library with the gates closed as in lock
       (``flow_setup``, ``flow_hold`` and ``flow_route`` met).
     - Synthesis flop count (``logic_flops``); ``flow_setup``, ``flow_hold`` and ``flow_route``.
   * - T7
     - The whole .ci/run took 100 to 113 minutes on 8 cores and 28,000 to 33,000 bench CPU seconds plus
       3,000 to 4,500 in the fault reruns, so it cannot finish in 120 minutes on 2 cores.
     - blocker
     - Partly closed by the sign-off's CPU cut: the coarse and fine lines trimmed to 374 and 175
       devices (797 in the TDC against 907), the convergence reruns moved out of CI into ``make
       convergence``, xtrtol in the loop decks, the amplifier bench loaded by the fine line's input
       tapers alone, the model bench's sweep in one transient, the settling run cut to the 40 cycles
       the agreement reads and the prerun to 2 cycles. Open: the whole .ci/run of commit 54a471f took
       about 15,600 CPU seconds and 58.9 minutes on 8 cores (that of 262274a 15,300 and 51.5, that of
       b84431a 16,900 and 57.5 on the same benches), against 12,000 and 35 (``ci_cpu_budget`` in
       ``signoff/pending``). A third attempt on commit c1f78bd (solver
       settings, a 100 ps idle step) moved codes or stopped runs wherever it saved time; the profile
       node by node leaves the TDC's devices and edges as the cost, so this row waits for a TDC of
       about 40% fewer devices or edges, with the rebuild of the amplifier and the fine line. The
       flow joined CI in commit 233eb50: its .ci/run took 25,134 CPU seconds in the benches (6,491 of
       them the flow) and 7,912 in the fault reruns (5,017 the flow under its layout fault), and
       about 93 minutes on 8 cores.
     - Every bench's ``cpu_s`` at every corner and every fault rerun, in the datasheet's CPU section,
       which names its run.
   * - T8
     - rst_n reaches the fb_clk domain without a synchroniser, and fb_clk runs faster than 250 MHz
       during band search with no constraint for it.
     - minor
     - rst_n asserts asynchronously and is released through two flops in each domain: on the falling
       ref_clk edge for the reference domain (the register bank on the rising edge sees the release
       half a period later) and on fb_clk for the feedback domain, the counter's fb side included. The
       constraints time fb_clk at 1,350 ps, the divider's output at N = 16 with the DCO at its highest
       frequency (11.78 GHz at ff_cold). A second clock on the port stopped clock tree synthesis
       (CTS-0114), so the in-lock crossings are bounded by set_max_delay at half a period less the coarse
       range and the jitter. The rst_n port is a false path, since it only clears the synchronisers.
     - Icarus reset test (``tests/logic/tb_reset_top.sv``, no unknown output) in ``make test`` and the
       logic bench. The transistor runs start phase lock on the first reference edges, so their
       co-simulation wrapper lets both synchronisers follow rst_n. ``make flow`` on commit 159f465
       (outside CI) ran through clock tree synthesis and routing with these constraints.
   * - T9
     - benches/ held about 7,000 lines in 22 files, benches beside documentation generators, plots and
       margin tables, and model_bench.py and noise_sources.py imported each other.
     - minor
     - benches/ keeps the benches, their decks and the study ``benches/convergence.py``. The document
       generators moved into doc/ and the plot scripts into doc/plots/. The block fits that the model
       bench and the noise sources share live in ``benches/block_fits.py``, which both import plainly,
       and the tdc bench imports the amplifier bench plainly. The dco bench writes its tuning data
       and ``make tuning-plot`` draws the figure.
     - ``make test``; every bench in the sign-off run of commit 262274a, which the datasheet's CPU section names.

Review of the loop at d = 2
---------------------------

The project at the loop delay d = 2 was read once more, with a rerun of the whole sign-off on a clean
clone of commit 42dd242 and runs of the DCO alone at a fixed code for 40 to 60 ns. Two rows that had
been met, ``lock_every_corner`` and ``model_agreement``, stood in ``signoff/pending`` at d = 2. Rows U1
to U6 give what that reading found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U4
     - word, band and div_m reach the fb_clk domain with no synchroniser, which is safe only in lock.
       After calibration a loss of lock runs the saturation gear while fb_clk slips through every
       phase, and an integrator carry sampled mid-change (0x7FF to 0x800) loads any code for one
       period, a phase kick of up to about 94 ps at ss_hot.
     - major
     - In lock, and while D is saturated late, the fb_clk domain still takes the words directly
       (d = 2): the TDC pairs each reference edge with the fb_clk edge nearest it within half a
       period, so a late edge lies before the next falling edge. From the fourth early-saturated
       conversion in a row the words cross through a toggle handshake with two flops each way, the
       offered set held until it is taken, and the handshake stays while D is saturated; the direct
       path returns on the first fb_clk edge after D is in range. An edge slipping late past the
       falling edge turns D early at once, and the handshake then takes over through a rising-edge
       copy of the mode while the filter holds its word for that update; after such a slip it stays
       until D is in range twice in a row. The direct words are bounded at 1,200 ps, which keeps the
       direct path safe out of lock up to about 3% of frequency error, and the offered words at one
       fb_clk period. A handshake on every long saturation broke the saturation gear's cases, so
       the late side keeps the direct path, and a late saturation ends a handshake that did not
       begin with a late slip. Designed together with the saturation gear of U6: while the handshake
       holds the words, which then reach the DCO about two cycles later, the gear integrates at 1/64
       instead of 1/32. The fb_clk side encodes both words' whole parts first and applies the
       dither's carry and the direct/handshake choice in the last gates before fine_held, for setup
       on the direct path. Open: the one edge that crosses the falling edge in a late slip, and a
       reference phase step into the first 1.2 ns after the falling edge (up to six direct loads).
     - Logic bench cases ``crossing_early`` and ``crossing_late`` (commit c4fee39): a 2.5% supply step
       for 200 cycles each way, with a crossing model that lets every changed bit of the falling-edge
       bus arrive at its own random time up to the 1,200 ps bound. fb_clk visits all 8 phases, 57 and
       77 loads fall inside the window, none of them direct in the early slip and one in the late
       one, no load carries a code, band or div_m outside the words on either side, and the loop
       relocks in 254 and 222 cycles. The fb_clk side of commit 42dd242, given the same bus and the
       registered read port, fails both: 35 and 97 direct loads in the window, 27 and 62 of them
       outside the words on either side. Every other logic bench case passes; ``lock_loss``
       relocks in 127 cycles against 95. The model bench at tt on commit c4fee39 meets its 13 rows
       (bandwidth 9.75 MHz and peaking 1.61 dB against 9.47 and 1.59 in the sign-off run of commit
       601411a, ratio settling 176 ns against 144 with the divider's 8 more cycles). With the
       crossing switched off in tracking, a scratch copy gives a transfer log identical to the
       commit's, and with it switched off altogether one identical to commit 42dd242's, so the
       bandwidth moved with the cold start, whose first phase lock now takes the handshake, not with
       the loop in lock. ``make flow`` on commit c4fee39, outside CI (datasheet, Logic
       implementation). With the gear of U6, logic bench on commit 830442e: 65 and 237 loads inside
       the window, none of them direct, none outside the words on either side, relock in 318 and 638
       cycles, every case passing, 1,995 flip-flops; ``make flow`` on commit 830442e,
       outside CI: the direct crossing met at the slow corner (fb_clk group +44 ps), while the TDC
       word to D misses by 0.121 ns (``flow_setup``), a miss mended by leaving the kit's adder map
       out (flow run C, +0.078 ns over the whole logic).
   * - U5
     - At a fixed code the ring's frequency moved by about 2 LSB over its first 10 to 15 ns from the DC
       operating point (ss_hot, band 113, code 12: 4,998 MHz in the first 2 ns and 5,006 MHz from 10 ns
       on; tt: 6 MHz, 2.4 LSB, by 14 ns). The dco bench read every point within its first 8.2 ns and
       the loop bench's prerun over 4 to 8 ns, so the fitted frequencies, the LSB and the ten-cycle
       preset carried up to 2 LSB of start-up error. The taps of the off switches in the band and fine
       banks floated, and the ring's swing pumped each one down through its off switch (ss_hot:
       tap_band0_a 0.643 to 0.598 V and tap_fine5 0.664 to 0.618 V over 4 to 6 ns).
     - major
     - An NMOS keeper on each band bit ties its off taps to vss (1 sram fin on bits 0 to 3, 1 and 2 slvt
       fins on bits 4 to 6), and an off slvt tie holds each off fine tap near vss against its switch,
       now rvt. The taps stay below vdd, where the switches do not conduct. The band capacitors were
       trimmed and the fine unit raised to 1.04 fF, which brings the band step back under 30 LSB. The
       DCO has 196 devices. The dco bench reads every point from 3 ns on and stops if its settling run
       at the 5 GHz band is not within 0.1 LSB by then.
     - dco bench at tt, ss_hot and ff_cold on commit 53e438a (schematic, transistors): settled within
       0.1 LSB 0.9 to 2.8 ns after start and 0.9 to 1.6 ns after a band step, every dco row met, band
       step at most 29.2 LSB. A 16 ns run at ss_hot, band 113, code 12, from the bench's start is within
       0.1 LSB from 2.4 ns and 0.05 LSB at 4 ns, where the floating taps took 6.5 ns and were still
       0.59 LSB off at 4 ns.
   * - U1
     - The ten-cycle run did not start in lock. At ss_hot its D read 0, 2, -15, -17, -22, -20 from
       cycle -1: the gap grew by 7 steps after the 2 τc step, before the first correction could arrive
       at d = 2, so the oscillator was off frequency. The prerun lasted two reference cycles and read
       the ring from 4 to 8 ns, while the ring was still settling (U5) and while the bank held the
       floor of the preset, since the dither starts only when the loop runs. At d = 1 four corrected
       cycles hid the drift by cycle 6; at d = 2 three do not.
     - blocker (``lock_every_corner``)
     - Frequency preruns read the ring at whole codes over four fb periods from the first fb edge
       after 8 ns, with the band and code on the banks logged in every period, and the bench fails
       when the two halves of a reading differ by more than 0.15 LSB. A second reading at the
       corrected whole code takes out the table's slope, since the model's table sits 23 to 53 MHz
       above the ring. An anchor prerun at the corrected code with the ten-cycle run's reference,
       reset and chgtol places cycle 0, and both run the reference from 1 ns with the logic held in
       reset until cycle -1, so that the receiver has settled. The gap-closed judgement is unchanged.
     - Loop bench on commit 0ea7c09 at tt, ss_hot and ff_cold (transistors, the DCO with the held
       taps of U5): ``locked`` 1 at each; ten-cycle D from cycle -1 of -3 -2 -18 -18 -17 -12 -8 -4 at
       tt, -1 -1 -17 -17 -15 -12 -7 -4 at ss_hot and -3 -4 -20 -19 -19 -14 -9 -4 at ff_cold, no
       count error, the word down first, and the fb edge at -0.8, -3.5 and 0.2 ps from lock at cycle
       6. ``lock_every_corner`` is off the pending list. The acquisition gear still overshoots to D of
       +7 by cycle 9 at d = 2 (U6).

       The landing sign-off of commit b67ab70 missed lock at tt: the settling run's tail sat between
       -1 and -4 in the tracking gear and touched the TDC code table's jump from -4 to -7 in cycle 32
       (doc/failures.rst). With the acquisition gear's beta at 1/32 once the TDC step is known (commit
       9b1cc78, loop bench at tt, ss_hot and ff_cold, transistors): ``locked`` 1 at each, settled in
       13 cycles with D within ±2 over the last ten, no slip, ``agreement_pct`` 17.1, 15.9 and 13.0%,
       ten-cycle runs with no count error, the word down first and the gap closed. The ten-cycle runs
       now overshoot to D of +12, +9 and +10 by cycle 9 (fb edge 17.2, 17.5 and 13.7 ps late at cycle
       10), the faster integrator's price on a pure phase step.
   * - U2
     - The settling run and the model started from presets computed from two lock codes and floored
       separately: the loop bench's own DCO fit put 5.0 GHz in band 113 at ss_hot and the model's
       table in band 112. Their phase fell 0.4 and 2.3 ps in the first cycle, which in the z-domain
       at d = 2 gives 8.3 ps at cycle 6, 33% of the step; the sign-off run of commit 601411a read
       29.6%. A fractional model code would start the model's dither from the first edge, where the
       settling run's whole code has none.
     - major (``model_agreement``)
     - One set of block fits (``block_fits``) gives the settling run's DCO (the model's band table in
       its band, shifted by the frequency prerun's reading), the TDC's lock offset and τc, and the
       model. Both start from the same band, whole code and gain, and the frequency difference that
       the settling run measures over its fb periods at the preset, against the table at that code,
       is the model's oscillator offset for the whole run. The loop bench fits once a corner.
     - ``agreement_pct`` 15.1, 15.5 and 11.3% at tt, ss_hot and ff_cold in the same runs of commit
       0ea7c09 (15.9, 29.6 and 23.7% before); the largest differences are the dither's one-LSB phase
       step taken a cycle apart in the tail. ``model_agreement`` is off the pending list.
   * - U3
     - The ten-cycle sign verdict compared words[step .. step + d + 1] with words[step - 1], but at
       d = 2 words[step] still carries D(step - 1). With D(0) = +2 (U1) and the word-sign fault
       applied, that pre-step word moves the "right" way and the verdict passes without the step
       having been seen.
     - major (a planted fault can pass)
     - The window starts at the first word that carries D(step), words[step + d - 1], against the word
       ahead of it, and the first non-zero move is judged. A settling run that stops under the fault
       no longer ends the bench before the ten-cycle run is judged.
     - ``tests/test_measure.py``: pre-step moves of either sign at d = 2, a first move that turns
       back, and no move. ``make fault-word-sign`` on commit d9b74cb at tt: ``tx10_sign_ok`` 0 and
       ``tx10_gap_closed`` 0 (D from cycle -1: -3 -2 -18 -20 -22 -25 -31 -36, saturated from cycle
       6), and the bench exits 1 because the settling run, saturated from cycle 6 (D of +28 from
       cycle 8), stopped on a time step too small at 61 ns, so the lock rows go unmeasured.
   * - U6
     - Against the sign-off run of commit 73891d5 (d = 1), the model at d = 2 gave ``preset_range_mhz``
       25 instead of 50 at every corner, so R1's 1% manual preset slips again, ``capture_slips`` 4
       at tt and ss_hot, and at tt a fallback limit cycle of 2.23 ps against 0.79 ps.
     - major
     - The saturation gear (alpha 1/2, beta 1/32) acts from the first saturated update with a
       saturated D taken as +-32 steps (describing-function pole 0.990 behind either linear gear).
       After a fast entry (a jump of 12 steps to the clipped D, a step of 16 between the two updates
       before it, or a saturated first update after a load) the first two saturated updates pull by
       twice and once the range and put 10 steps each into the integrator, armed again after 16
       quiet updates. While the word crossing's handshake of U4 holds the words, the gear integrates
       at 1/64. In fallback the filter reads the mode flag and tracks with alpha 1/8 and beta 1/1024
       (8.31 MHz and 0.46 dB in the z-domain). The model runs the same RTL, and its noise budget
       takes the fallback gear for the fallback mode.
     - Model bench at tt on commit 830442e (model fitted to transistor runs at that corner): every
       row met, ``preset_range_mhz`` 50, ``capture_slips`` 0 (capture range 40 MHz),
       ``limit_cycle_fallback_ps`` 0.463 with ``spur_fallback_dbc`` -45.25 and ``jitter_fallback_ps``
       1.204 (2.23, -27.1 and 2.52 before; 0.79, -41.5 and 1.35 at d = 1), bandwidth 10.06 MHz and
       peaking 1.53 dB, ``limit_cycle_ps`` 0.429. At ss_hot on the same commit: every row met, ``preset_range_mhz`` 50
       (1% presets peaking at 135 to 142 ps), ``capture_slips`` 0 (capture range 40 MHz),
       ``limit_cycle_fallback_ps`` 0.856 and ``spur_fallback_dbc`` -44.16. At ff_cold on the same commit: every row met, ``capture_slips`` 0
       (capture range 40 MHz), ``limit_cycle_fallback_ps`` 0.473, but ``preset_range_mhz`` 25: the
       1% fast preset with the first edge 2 tau_c early peaks at 223 ps and slips (open,
       ``review_gears_d2``). Logic bench on commit 830442e: no
       failure, ``capture_gear_cycles`` 7 (33 before, 6 at d = 1), the gear cases relock within 166
       cycles with each excursion past the range at most 0.31 of the one before.

Review of the redundant TDC
---------------------------

The project with the redundant TDC and the rebuilt amplifier was read once more, with a rerun of the
whole sign-off on a clean clone of commit 9543389 and one run of the DCO alone from its DC point. The
redundancy had closed the missing codes and the mismatch bandwidth rows at the three corners, and the
amplifier's nominal local gain had come to 7.2 to 8.4 at tt, so mismatch now sets most of ``ta_gain``.
Rows W1 to W6 give what that reading found. The wire-load rows above carry the letter M.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The arm on ring B's first n3 rise captures gaps up to about a quarter of the slow period (72 ps
       at ff), while a bin's residue runs to about 9 τc/8, so a gain-8 amplifier puts the top gap at
       9 to 10 τc. At ss_hot with doubled wire loads the nominal local gain falls to 2.2 at the top of
       the range and seeds fold (``ta_gain_wire2x`` 193%).
     - major
     - Open. It is taken with the amplifier's matching, next after the sign-off's time.
     - Not yet built: the ta bench's capture margin at the top residue (``margin_tdc_wire2x`` stays
       pending).
   * - W2
     - The fine count runs 0 to 7 in each bin at tt, not the designed 1 to 9, and the code rows are
       judged on the nominal sweep alone, while the tdc bench holds every seed's transfer.
     - major
     - Open, with W1.
     - Not yet built: code rows over the seeds.
   * - W3
     - On the redundant TDC the 1% slow preset with the first edge 2 τc early slipped at tt
       (``preset_range_mhz`` 25), because the saturation gear sizes its boost from the jump to the
       clipped ±32, whose in-range ends now differ on the two sides.
     - major
     - Open (``review_gears_d2``). With the fits of W4 the model bench at tt reads
       ``preset_range_mhz`` 50 and at ss_hot 50, but at ff_cold still 25, so the boost is not yet sized
       by the entry speed.
     - Model bench at tt on the working tree of this change; at ss_hot and ff_cold likewise.
   * - W4
     - The loop bench's preruns read the ring 46.6, 16.6 and 11.4 MHz below the fitted law at tt,
       ss_hot and ff_cold (18, 4.6 and 6.7 LSB). A study at tt (band 83, code 24) read the same
       4952.6 MHz within 0.03 MHz in the fit's deck, in the prerun deck and from a step 1 or 5 ns
       earlier, so the deck and the bank's settling (0.2 LSB) are not the cause. The table was: the
       band bits' loads, each read alone at the top code, do not add (band 81's load 104.4 ps against
       98.1 ps for the sum of its bits), the curvature sat at the end of its scan (+1 per ns), and the
       check runs were made in the guessed band 81 while the law was used in band 83.
     - major (model accuracy)
     - Each code of the fits is its own run from the DC point with the dco bench's start-up levels,
       read from 4 ns on. The table is fitted by least squares over every read, for each curvature
       of a scan of -4 to +8 per ns that fails at either end, and the band that the fit puts 5.0 GHz in
       is read at its own fine ends when the check runs were made in another band. The fits cost about
       350 CPU seconds more a corner.
     - Loop bench at tt on the working tree of this change: ``fit_prerun0_offset_mhz`` -2.21 and
       ``fit_prerun1_offset_mhz`` -2.27 at an LSB of 2.61 MHz (0.85 and 0.87 LSB, -46.6 before). The
       other corners' prerun offsets are read in the sign-off run below. Unit tests of the fit
       (``tests/test_model_fits.py``): a known table recovered, a band whose loads do not add pulled
       to its own ends, the sign of an error, a missing top code, too few reads and a curvature
       beyond the scan each failing.
   * - W5
     - The sign-off had outgrown CI: on 8 cores the rerun of commit 9543389 took 201 minutes, the
       model and loop benches each made the whole set of fits (about 1,600 CPU seconds a corner each),
       the dco bench ran its 21 points one after another, the flow started about 57 minutes in, and
       the layout fault reran the flow to its second detailed-route pass, 52 minutes.
     - blocker (process)
     - The locked rows now come longest bench first, so the loop benches, the flow and the model
       benches start together. Every bench runs its independent decks four at a time (the dco bench's
       points, the tdc bench's sweep and amplifier seeds, the fits' DCO codes, the TDC sweep in three
       transients with a warm-up each, the noise sources). The loop bench makes only the fits its runs
       use: its runs and the agreement's model stay at the corner's temperature, where the model's
       temperature terms are exactly 1, so it leaves out the 0 and 100 °C runs. The flow takes
       nproc cores, and the layout fault is a core utilisation set for a logic about half as large,
       which global placement reports (GPL-0301) before it places a cell, so its rerun stops after
       synthesis and the floorplan. The settling run stays 40 cycles,
       because the agreement samples 40 cycles of it. ``.ci/run`` prints its wall time by phase and the
       CPU of every bench and fault rerun (``doc/ci_report.py``).
     - Open. The ``.ci/run`` of commit 3c75a90 on a clean clone, on 8 cores: tests 118 s, spec check
       4,270 s, fault check 1,053 s (3 of 4 faults caught; the layout fault stopped at global placement
       in 234 s and could not be judged because its row failed without it), loop benches 53 to 63
       minutes of wall, model benches about 20 minutes, the model bench under ``dco_band6_load`` 8 to
       10 minutes at each corner. Its flow ran on one thread because ``nproc`` took the sign-off's
       ``OMP_NUM_THREADS=1`` and was stopped; mended in commit 1a39d53 (flow bench alone under the
       sign-off tool, README). Benches 25,501 CPU seconds without the flow and fault reruns 5,096, so
       ``ci_cpu_budget`` stays pending with that figure and the next lever.
   * - W6
     - T2 stood closed while its own check names the crossings, which had not been rerun on the
       redundant TDC, and the README gave the DCO 112 devices where the netlist has 196.
     - minor
     - T2 reads open until ``make crossings`` has run on the redundant TDC; the README's count is
       taken from the netlist.
     - README block table; T2 above.

Band steps on transistors
-------------------------

A reading of the DCO's band steps on transistors against the model's, at each carry the band search
and the ramp use, found one more case (D1); a cold start at ratio 24 with the RTL in Icarus another
(D2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Carries of one level differed by up to 23 LSB (ff_cold); the ramp reached 39 ps with two drops.
     - blocker
     - Band bits as scaled cells with resistive keepers; the model holds transistor band reads.
     - ``ramp_phase_every_ratio``, ``ramp_lock_every_ratio``.
   * - D2
     - After a cold start at ratio 24 the RTL in Icarus never switched band: four range tests read
       table signals inside a function and stayed stale.
     - blocker
     - The range tests take those signals as arguments.
     - ``logic_drift_cold_24``.
