Design failures
===============

Each failure met while bringing the loop up, with its cause and the fix taken.

Logic and co-simulation
-----------------------

- **ngspice hung at the first change of the fine word.** Cause: ngspice's Icarus link passes at most
  32 bits per port, and the wrapper had a 63-bit ``fine`` port. Fix: the wrapper splits the word into
  ``fine_high[62:32]`` and ``fine_low[31:0]``; the deck's bit list is unchanged.
- **A wrong logic file name gave a run with no logic and exit code 0.** Cause: d_cosim only warns when it
  cannot open the compiled logic. Fix: the loop bench fails on that warning and on port-count mismatches
  in the ngspice log.
- **The loop filter updated twice in some reference cycles of the ten-cycle run.** Cause: the input
  bridge had separate low and high thresholds, so a falling ref_clk went 1, unknown, 0, and Verilog
  takes both steps as falling edges. Fix: one threshold at vdd/2.
- **The logic's word stayed unknown in the first loop runs.** Cause: rst_n was low from time 0, so the
  logic never saw a falling edge of reset. Fix: the benches start rst_n high and pulse it low.
- **The band search measured again and again.** Cause: its settle timer also served as a sub-step flag.
  Fix: a separate stage register.
- **TDC calibration walks started while the loop still rang and ended in cal_fail.** Fix: lock is held
  for 512 cycles before the walks.
- **The calibrated step spread -7 to +8% with the integrator's fraction.** Cause: the dither's phase
  wander entered the slope fit. Fix: the fit regresses on the codes actually applied, read back from the
  fb_clk domain.
- **With DCO period jitter of 0.25 ps a single open-loop walk gave +42%.** Fix: 128 short shots with the
  loop closed between them, and a weak proportional path during each walk so phase noise does not run
  the TDC into saturation.
- **The gain product was cut to 16 bits in a port expression.** Fix: explicit 21-bit casts.
- **Ratio steps slipped by two output periods once the divider had its program latch.** Cause: div_m
  sent with the new code counts from the next fb_clk edge. Fix: div_m goes out one update ahead of band
  and code (``DIV_M_LEAD``).
- **A manual start gave the DCO band 64 and code 0 for one fb_clk cycle.** Cause: the fb_clk domain took
  the falling-edge words, still at their reset values, before the sequencer had left idle; the loop
  bench then corrected its oscillator fit by up to 11% and placed a preset outside the fine range.
  Fix: while idle the fb_clk domain loads the idle setting from the registers.
- **Every word of the logic reached the analog blocks 1 ns late in the loop decks.** Cause: d_cosim
  holds its outputs back by its delay parameter, 1 ns unless set, and the deck set the bridges' delays
  but not that one. In the settling run at ss_hot (loop bench run on commit a32d8d9) the fine bus moved
  1.0 ns after each fb_clk edge, so a new word acted on three quarters of its first cycle, and the
  oscillator ran at code 0 for the first 1.1 ns, which the bench's placement of the first fb edge had
  taken as part of the logic. Found while tracing why the model's response led the settling run's by
  half a cycle. Fix: a delay of 10 ps on the d_cosim model, and the first fb edge placed with the
  preset's frequency from the start. At 1 ps the ff_cold settling run stopped at cycle 4 with a time
  step too small, where the bank moved on the fb_clk edge; 10 ps and 100 ps both ran through.
- **The settling run never started from the frequency error it was given.** Cause: its preset was a
  fractional code (the lock code plus 2.5 MHz and half an LSB), but the logic puts only the whole code
  on the bank while idle, and its dither starts from zero when the loop runs, so at ss_hot the bank
  stayed at code 10 for the first two cycles against 10.97 asked. The model, whose dither had run
  through the wait before the step, took code 11 in the second cycle. Fix: the preset is a whole
  code, and both runs hold it until the loop acts. Rounded up (loop bench at ff_cold on the working
  tree between commits 9b7d840 and ce96786), it left 2.7 codes of 1.58 MHz where acquisition leaves at most 2.1, and
  the settling run was still outside the lock window by one step at cycle 39 (D at -6 and -7 while
  the integrator walked a sixty-fourth of a code a cycle). The preset is now the highest whole code
  that acquisition can leave: the lock code plus 2.5 MHz and half an LSB, rounded down.
- **The model's phase-step run started its loop on cycle 1 or cycle 2, depending on where its fb
  edges sat before the step.** Cause: the enable was written after the step was placed, through two
  falling edges, and the falling edge ahead of the placed edge could already have passed. Fix: the
  harness's ``align_ahead`` places the step one fb edge later in that case and ``write_aligned``
  raises the enable on that falling edge, so the logic loads the preset on cycle 0 and runs from
  cycle 1, as in the settling run (``tests/test_model_phase_step.py``, one case for each branch).

- **The ratio step from 22 to 24 after the ramp to 100 C lost lock at ss_hot.** Cause: the DCO drifts
  by a different share in each band (period ratio 0.9200 at 5.5 GHz and 0.9171 at 6.0 GHz between 0
  and 100 C), so the pre-step scaled by one drift figure missed by about 20 MHz and the TDC saturated.
  With the integrator frozen in saturation its 6 LSB error was larger than the saturated pull of 5.7
  LSB, and the phase walked away for microseconds. Fix: a saturation gear (below).
- **Ratios 22 and 24 were refused at ff_cold.** Cause: the 60-entry band table covered 3.8 to 6.3 GHz,
  which at ff_cold needs 83 bands, and a table taken cold does not hold 6.0 GHz after the 8.7% warm
  drift. Fix: 96 entries over 3.65 to 6.6 GHz (5817 flip-flops in the logic, 4416 of them in the table).
- **With one table entry per ratio the fallback cold start at ss_hot never locked** (model bench,
  commit c2616c3). Cause: the entry's code was interpolated in count between codes 0 and 62, while the
  fine bank's load sets the period, so the code for 5.0 GHz came out 0.8 LSB low. After the first pull
  the integrator sat 2.2 LSB low when the coarse-only TDC saturated, more than the saturated pull of 2
  LSB, and before calibration the integrator is held in saturation, so the phase walked until the
  pre-lock limit of 16,384 cycles ran out. Fix: the code is interpolated in period, c = 62 (T - m0) m1
  / ((m1 - m0) T) with counts m0 and m1 at codes 0 and 62 and target T, which puts it about 0.1 LSB
  from the locked code, and the same run locks 2.7 µs after the select (commit 22565dd).
- **Manual presets slipped at ss_hot and ff_cold.** Causes: the model bench ran every scenario at 25 C,
  which put ss_hot 6% fast; a 1% preset did not fit in one band's fine range at ff_cold; and the
  integrator froze while the TDC saturated. Fix: scenarios run at the corner's temperature, each
  preset sits in a band that holds it and 5.0 GHz, and the saturation gear.
- **A saturation gear acting from the first saturated update broke the cold start and the TDC
  calibration case.** Cause: the first phase lock starts from any phase, the integrator wound up, and
  before calibration the loop gain can be twice too high. Fix: the gear acts only after calibration
  (or in manual start), on the third saturated update in a row. With two updates of delay the
  fallback transfer at ff_cold read 31.5 MHz, because its 20 ps tones reach the coarse range.
- **At d = 2 the saturation gear of alpha = 1 and beta = 1/8 never relocked.** With D registered ahead
  of the filter (the TDC word's timing, below), the logic bench's ``lock_loss`` case stayed unlocked for
  20,000 cycles after a 1 ns reference step and ``capture`` for 50,000 after a 1% frequency step (logic
  bench on the RTL of commit 1661d88 with the gear set back to alpha = 1 and beta = 1/8). Cause: two of
  the gear's words are still in flight when D comes back into the TDC range, and a pull of the whole
  range carries the phase to the other saturated end, where the gear starts again. Its linearised pole
  is at 1.21 at d = 2 (1.07 at d = 1). Fix: the gear pulls by half the range and integrates at 1/32
  (pole 0.969). The same cases then relock in 95 and 96 cycles, and the gear cases at τc = 6, 8.9 and 13
  ps relock in at most 165 cycles with each excursion past the range at most a third of the one before.
- **At d = 2 the fallback bandwidth at ff_cold read 19.0 MHz.** The error transfer peaks at 1.37 at d = 2
  against 1.20 at d = 1, so the 20 ps fallback tones drove the error past the coarse range of about
  ±27 ps at ff_cold (τc = 6.8 ps), the saturation gear acted and the gain between 7 and 14 MHz read
  about 2 (model bench run at ff_cold on commit 2351adf). Fix: the fallback tones are two coarse steps
  at the corner's τc (13.6, 17.7 and 24.7 ps at ff_cold, tt and ss_hot), which keeps the error inside
  the range and gives the quantiser the same amplitude in steps at every corner (8.99 MHz at ff_cold in
  the rerun on commit 0afdef2). A fixed 14 ps read
  9.47, 9.50 and 7.10 MHz at ff_cold, tt and ss_hot in scratch runs of the bench's transfer on the
  fitted models of the commit 1661d88, a0ce9c2 and 2351adf runs, the last low because 14 ps is about
  one coarse step at ss_hot.
- **A 3% frequency step cannot relock**, with the earlier logic or this one. It needs about 43 LSB,
  beyond the fine range, and drift tracking switches no band while unlocked. The capture case keeps its
  1% step and requires relock within 1000 cycles with the gear acting.
- **A word handshake from the first saturated conversion started a limit cycle across the TDC range**
  (design review U4). In the logic bench's crossing case, a 2.5% supply step for 200 cycles, the loop
  did not relock in 20,000 cycles: the phase swung about ±50 ps with a period of about 12 cycles,
  saturating at each end, because the handshake's words are 3 to 10 cycles old as D comes back into
  range. Fix: the handshake only from the fourth saturated conversion in a row, and the direct path
  back on the first fb_clk edge after D is in range, through the raw mode bit, which changes only half
  a period after a conversion that found the edge in range.
- **A handshake on every long saturation broke the saturation gear's recovery.** From the fourth
  saturated conversion of either sign, ``gear_tau6`` acted in 4 episodes after the 1 ns phase step
  (3 allowed), ``gear_tau8p9`` saturated after the gear's last cycle, and ``lock_loss`` took 127 cycles
  against 95. In scratch runs the word held back an ideal 1, 2 or 3 cycles during saturation already
  failed ``gear_tau13`` at 1; a handshake for late saturations after 8, 12, 16 or 24 of them still
  failed ``gear_tau6``, and an offered word advanced by its last step over the handshake's age failed
  most gear cases. Fix: the direct path is safe for any fb_clk edge between the rising edge and the next
  falling one, which a D saturated late shows, so only early saturations take the handshake. An edge
  slipping late past the falling edge turns D early at once; the handshake then takes over through a
  copy of the mode on the rising edge, the filter holds its word for that update, and the handshake
  stays until D has been in range twice in a row. Every logic bench case passes (commit c4fee39).
- **The synthesised netlist missed the first crossing bound and the filter's hold.** With the direct
  words bounded at 1,000 ps the word-to-fine path read 1,147 ps on the flow's synthesis netlist at the
  slow library, before any repair, and the hold taken from the full decode missed the 0.6 ns the TDC
  word leaves by 351 ps. Fix: a 1,200 ps bound, which still keeps the direct path safe out of lock up
  to about 3% of frequency error, and the saturated ends read from the coarse line alone (+88 ps on
  the same netlist).
- **Drift tracking was dead after a cold start at ratio 24 with the RTL in Icarus.** The band
  search's up_allowed, down_allowed, walk_up_allowed and walk_down_allowed were continuous assignments
  that called in_range, which read table_valid, table_base and table_top from the module. A continuous
  assignment is evaluated again only when an operand changes, and the operands of a call are its
  arguments, so in Icarus the four kept the values from before the table was valid whenever the band
  did not move as it became valid: after a cold start at ratio 24, whose band search ends on that
  entry's own band. Synthesis builds the intended gates, and Verilator, which runs the model bench and
  the logic bench, evaluated the four from everything the function reads; the loop bench runs the RTL
  in Icarus but starts in manual mode, where drift tracking is off. The logic bench's case
  ``drift_24_icarus`` (nominal model, cold start at 0 C and ratio 24, 0 to 100 C and back at
  0.002 C a cycle) on the RTL of commit 1768dea: no band switch, the code at 59.8 at 100 C, the lock
  flag low for 35,008 cycles and the phase up to 2,054 ps; the same case in Verilator switched band
  107 to 108 and back with at most 4.4 ps. Fix: in_range and pair_fits take every signal they read as
  an argument; the Icarus case then switches each way with no drop and at most 4.4 ps, and the
  synthesised logic keeps its 1,990 flip-flops. For the case to run in Icarus the model's noise
  generator moves its state through a task, the TDC model's conversion is a task, parameter names
  are read as strings, the TDC outputs in pll_loop are nets, and the bench picks its case with an if
  chain; every other logic bench figure is unchanged.

Oscillator, divider and output buffer
-------------------------------------

- **The operating point failed at ff_cold with the divider attached.** Cause: the TSPC dynamic nodes
  float at DC. Fix: benches that hold the divider or the arbiters run with ``rshunt=1e9``.
- **The divider gave an extra fb_clk pulse at ff_cold, 14.5 GHz.** Cause: the next 2/3 cell was clocked
  straight from a floating TSPC output that its load disturbed. Fix: a static two-inverter clock buffer
  between cells.
- **The divider miscounted at ss_hot with div_m = 0.** Cause: the toggle data reached the first-stage PMOS
  stack during the clock edge, charge sharing lifted the held node to 0.26 V, and at 100 °C it slowly
  discharged the second-stage node. Fix: the next count goes through a static gate and inverter.
- **Band tuning fell from code 123 to 124.** Cause: switch on-resistance times cap was comparable to the
  ring's edges. Fix: switch fins scale with the cap (about 0.32 fF per fin, slvt).
- **The band carry from 63 to 64 jumped 10 ps, more than the fine range.** Cause: the fixed 0.15 fF tap
  wire cap weakened the small bits. Fix: each bit's cap is solved from C²/(C + Cp).
- **The output buffer's rise was 39 ps at ss_hot with three stages.** Fix: four stages up to 200/160
  fins (14.9 ps).
- **The loop's first fit put the DCO 0.6% low.** Cause: the DCO bench reads the ring over its first
  cycles, while the ring in the loop has settled. Fix: the loop bench corrects the fit from a longer
  run of the DCO, divider and logic at the same code before it places the reference.
- **The rvt ring reached only 6.07 GHz at ss_hot once its devices were stacked 20 nm pairs.** Fix: slvt
  devices, which also have the smallest fast-to-slow spread (1.58 against 1.79 for rvt).
- **Band steps of 45 LSB.** Cause: a 0.2 fF fine unit in series with its tap's wire and junction. Fix:
  the unit is sized with the series parasitics included.
- **Band steps of 42 LSB with doubled wires.** Cause: a bare fine tap lost 25% of its effect. Fix: a
  tap capacitor on the fine units and band bits 0 and 1. With the 1-fin switch that left a fine LSB of
  0.37 MHz, because the switch could not hold the tap, so those switches have 6 and 30 fins.
- **The frequency drifted 1.7% over the first 15 to 20 cycles.** Cause: off taps start at DC and are
  pumped down by their switches. Fix: the benches start the off taps near their running level.
- **At a fixed code the ring still moved by about 2 LSB over its first 10 to 15 ns.** Cause: the taps of
  the off switches in the band and fine banks floated. The ring's swing lifted each tap's top above vdd,
  where its off switch conducts, so the switch pumped the tap down by about 45 mV over 4 to 6 ns at
  ss_hot, and the bank's capacitance followed the tap's level. Starting the taps near their running
  level in the benches could not remove it, and a unit switched off in the loop met the same drift.
  Fix: an NMOS keeper on each band bit ties its off taps to vss, and each off fine tap is held near vss
  by an off slvt tie that outleaks its switch, now rvt. A keeper strong enough to settle a 1 fF unit in
  a few ns would ground it at 5 GHz and take out the LSB. The keepers raised the band weights by about
  13% against the LSB (band step 36 LSB at ff_cold), so the band capacitors were trimmed bit by bit and
  the fine unit raised from 0.976 to 1.04 fF. The dco bench now reads the ring from 3 ns on and prints
  its settling (design review U5).
- **A quadratic period-against-capacitance fit left 6 LSB of error.** Fix: a cubic fit in the dco bench.
- **The divider miscounted on a ratio step when div_m came 3 to 8 DCO periods after fb_clk.** Cause:
  its cells read the program bits while they count. Fix: a program latch that holds div_m while the
  cells read it.
- **The carries of one band level differed by up to 23 LSB along the range, so drift tracking's one
  offset per level kicked the temperature ramp.** At ff_cold, each code run from its DC point with
  the divider and output buffer as loads, the level-3 carry read 33.6, 29.2, 25.4 and 22.1 LSB at
  pairs 23, 39, 55 and 71 and the level-4 carry 39.6, 26.6 and 17.0 at 15, 47 and 79. With the model
  holding those band periods the ratio-20 ramp peaked at 33.5 ps at the 55 to 56 switch near 74 °C,
  the ramp at ratio 24 at 52.0 ps with two lock drops, and a ratio step from 18 to 16 at 100 °C lost
  lock for good (model bench at ff_cold on commit ebfbd56). Cause: each bit's keeper, one or two fins
  whatever the bit's capacitor, sat between 1.4 and 8.7 times its capacitor's impedance at 5 GHz, so
  each bit kept in circuit its own share of its capacitor, a share that falls with frequency. In a
  study a resistor in series with every keeper, sized for 20 times the impedance, brought the carries
  of each level within 0.2 LSB at ff_cold. Fix: every bit is one cell scaled by its weight
  (capacitor, 5 switch fins, 1 keeper fin and a keeper resistor per weight unit), the keeper at 6
  times the capacitor's impedance, which settles the tap with a time constant of about 0.2 ns; bits 0
  and 1 lost their tap loads, and the fixed ring load went from 11 to 33 fF to keep the range.
- **With the keepers scaled, the band step in LSB still moved by up to 2 across the range at ss_hot.**
  Pair reads at ss_hot: with 6-fin fine switches the level-3 carry rose from 25.5 to 27.5 LSB from
  pair 87 to pair 119, with 12 fins it fell from 26.3 to 25.6, and with keepers at 3, 4.5 and 12
  times their impedance at ff_cold it moved by +1.8, +0.2 and -0.5 LSB from pair 23 to pair 71.
  Cause: the fine switch's on-resistance takes out a share of the LSB that grows with frequency,
  while the band bits lose a little weight against the LSB toward the top of the range. Fix: fine
  switches of 9 rvt fins, which read level-3 carries of 26.70, 26.69 and 26.73 LSB at pairs 87, 103
  and 119 at ss_hot and 26.93, 26.87 and 26.72 at pairs 23, 39 and 71 at ff_cold, with ties of 2 slvt
  fins (one left a 12-fin switch's off tap at 0.10 V at ss_hot) and a fine unit of 0.98 fF.

Receiver
--------

- **Node x swung -0.22 to 0.96 V at ff_cold.** Cause: Rf (Cc + Cx) of 2.9 to 4.1 ns, not long against
  the period. Fix: Rf of 1 Mohm and 3 fF from x to ground.
- **The output edge was 21 ps at ss_hot with the start buffer as load.** Fix: a 10-fin output stage.

Phase detector
--------------

- **The TDC had no DC operating point.** Cause: dynamic stacks and held nodes floated, and refrx's
  identical inverters all sat at mid-rail. Fix: 1 GΩ bleed resistors, refrx's second stage skewed to
  2/6 fins, and ``rshunt`` or a supply ramp with ``uic`` in the benches.
- **The settling and ten-cycle runs found no operating point at ff_cold.** Cause: the TDC's held nodes,
  even with the 1 GΩ shunts that serve the other corners. Fix: every loop run starts from a supply ramp
  with ``uic``, the receiver's coupling node at its trip point and the DCO and divider nodes set as the
  DCO bench sets them.
- **The residue mux fired on a wrong tap.** Cause: a passed arbiter's output was still precharged high
  when stop arrived. Fix: the mux foot opens 2 τc after the stop clock and closes with start.
- **The arbiters needed more than 10 ps of setup.** Fix: input pair raised to 2 fins.
- **The amplifier's slow-to-fast period ratio was 3.5 instead of 8.** Cause: the running cells' stack
  nodes and their wire caps loaded the fast ring only. Fix: no wire cap on in-cell stack nodes, and the
  switched cells have twice the unit's fins.
- **Floating enables coupled the two rings (gain 1.5 to 4).** Fix: the switch lines are driven by 32- and
  24-fin inverters.
- **Ring B swallowed residues under about 15 ps.** Cause: its start was gated by ring A's go signal.
  Fix: ring B's start stack is gated by in_a directly.
- **The amplifier's gain in the whole chain was 4 to 5.5 with a -15 ps intercept, and fine codes 5 to 7
  were missing, so the closed loop hunted across a gap in the TDC code.** Cause: a step switch lands on
  each ring at a different point of its cycle. With ideal sources a perfectly aligned fast switch still
  gave 4.8 to 9.7, and a ramp of about 120 ps gave 8.5 ± 10%. Fix: sw and swn ramp together over about
  200 ps from 8- and 12-fin drivers into 80 fF each, and stage 1 of both rings is enabled through pass
  gates from the common sw.
- **With light ramp drivers the two rings pulled each other's phase (gap flat at 51 to 59 ps).** Fix: the
  80 fF on each enable line.
- **Arming capture on swn mid-ramp fired ring B inside its first window, and amp_a went missing.** Fix:
  capture is armed from a low-trip inverter on sw, near the end of the ramp.
- **An offset-trim capacitor on fire_a bent the gain (1 fF moved the gap by -30 ps, 3 fF lost amp_a).**
  Not kept.
- **Runs holding the TDC stopped with "timestep too small" at its inputs.** It was reproduced in the
  receiver and input loads alone at the default chgtol, at 6 and 20 ps largest steps, at tt and
  ff_cold, always at the end of a 20 ps reference edge ("trouble with node ref_in"). Cause, as far as
  that reproduction shows: a chgtol of 1e-14 C is far above these nodes' charge, so the truncation-error
  check lets the step run at its largest into the corner of the edge, where ref_in (200 ohm into the
  20 fF coupling capacitor, about 4 ps) sees a step in slope that the trapezoidal rule cannot follow at
  that step. Fix: chgtol of 1e-18 in the TDC decks, where the whole TDC now runs at a 20 ps largest step.
- **The residue offset drifted 0.5 to 0.9 ps per code.** Cause: tap devices next to za, so each path
  whose tap had passed loaded za. Fix: one-hot selection with the selection device next to za.
- **The mux foot was loaded by a count-dependent number of paths.** Fix: no shared foot; the enable
  gates the selection NORs.
- **The selection arrived after the tap at ss_hot.** Fix: faster latch and inverter, and tap n+6.
- **za was 1.3 to 1.9 ps slower than zb.** Cause: the selection gate droops through the NOR's pull-up
  while the replica gate was tied high. Fix: a replica NOR.
- **The replica path was 1 to 1.6 ps off the line at ss_hot.** Cause: gate-equivalent capacitors follow
  cscale and real gates do not. Fix: real dummy gates.
- **The residue edges and the amplifier were cut off 300 ps after the stop.** Cause: the enable followed
  the stop. Fix: a dynamic NAND with keepers that drops only with the start.
- **The mutex was unbalanced.** Cause: one side carried the latch's input load. Fix: dummy gates on the
  other side.
- **The one-step residue lag fell short in the whole chain.** Five dummy fins on s3, sized with the
  coarse line alone into 0.8 fF (1.07 to 1.09 ps at tt, 0.12 to 0.13 τc over tt, ss_hot and ff_cold),
  left a bin's residue at 0.37 to 8.85 ps in the tdc bench at tt (working tree on commit eafe85a,
  transistors), about 0.7 ps under τc/8 to 9τc/8. Cause: the chain has a negative residue offset of its
  own that the coarse line alone does not show. Fix: eight fins (4 + 4), which put the residue at 1.08
  to 9.53 ps in the rerun.
- **The bench could not place D = 0 at tt with the wire loads doubled.** With the redundant decode
  D = 0 needs gaps of 5 to 6 τc, and with the amplifier of commit eafe85a one seed's gap stays under
  6 τc (63.7 ps) up to the top of the amplifier bench's residues, 0.97 τc plus the 0.1 τc extension,
  where the local gain has fallen to about 4.4. Fix: the amplifier bench's residues now run from
  0.04 to 1.16 τc, and with the rebuilt amplifier (below) the tdc bench at tt with doubled wire loads
  placed D = 0 for every seed (working tree on commit eafe85a, transistors).
- **The fine count still stops at 7 at tt.** The gap at the top of a bin was 66 ps (7.5 τc) with the
  amplifier of commit eafe85a and 70 ps (7.9 τc) with the rebuilt one, so the top redundant step
  is not reached. The first sample after each coarse boundary reads fine count 0, because the residue
  is short there. The redundancy takes it as the previous bin's top code, so no code is missing and
  the transfer stays monotonic. Open, with the amplifier.

Time amplifier
--------------

- **Enables on the output side gave a period ratio of 4.6.** Cause: a running cell's stack node and
  enable channel load the fast ring. Fix: enables next to the rails (7.76 to 8.00).
- **The switch triggered on n2b and n1a together dragged over 100 ps.** Cause: the two are high
  together for only one fast stage. Fix: trigger on n2b alone.
- **A step switch gave slopes from 27 down to 1.2, and ramps of 20 to 80 fF gave 4.4 to 13.5.** Cause:
  the transfer depends on where the switch lands in each ring's cycle and on skew between the enables.
  Fix taken: every enable line is driven from a step with drive in proportion to its load. One
  inverter of skew (3.5 ps) between the n-side and p-side lines remains, and it still gives local gains
  of 4.6 to 11.5 (open, below).
- **Stiffer lines, resistor-shaped ramps, a regenerative trigger and a swn passed from another node**
  each moved the skew and none removed it (5.7 to 9.3, 5.8 to 8.1, 6.4 to 11.1, 3.9 to 12.8).
- **An amp_a dummy load became wrong once the fine line loaded both inputs equally.** Fix: removed.
- **At ff, 0.735 V, 0 C with R and C at 1.15 (make crossings) the amplifier's gap slipped by one slow
  period.** Cause: arm_n discharges in the first window with n1b, n2b and swn all high, which is the
  stalled switch-over edge (n1b at 0.55 to 0.6 V, n2b falling). With no keeper arm_n can stop near its
  inverter's trip point, so arm sits at 0.3 to 0.42 V for about 200 ps, ring A misses its n2a capture
  and amp_a fires one slow period late (gaps of -101 to -214 ps). swn's wire load grows with cscale,
  which shortens the window from 16.8 ps (ff_cold) to 15.2 ps. Amplifier-alone runs with the window
  shifted put the margin near 1 ps at ff_cold and 2 to 3.7 ps at tt, and show the same half-level arm
  at ss_hot, whose 200% gain error and non-monotonic point it may explain. Fix: arm from ring B's
  first n3 rise after swn (Nm1 on n3b in series with Nm3 on swn, Nm2 removed, dummy gate loads moved
  to keep both rings equal; same device count). On the amplifier alone it captures cleanly at
  ff_rc_high, ff_cold, tt and ss_hot (monotonic, seeds 1 and 2 at ff_rc_high and seed 1 at ss_hot too)
  with 18 to 24 ps between arm and the leading n2a rise at the largest residue, and it halves the
  captured gap range to about T/4 (72 ps at ff). In the tdc bench (runs on a copy of 0bed9d4 with the
  fix) the ss_hot gain error fell from 200.6 to 42.4%, the widest code from 8.0 to 2.0 steps and the
  missing codes from 3 to 2, and the sweep became monotonic. At ff_cold the gain error went from 56.5
  to 52.2% with the codes unchanged, and at tt the widest code rose from 1.545 to 2.061 steps. At the
  ff_rc_high crossing the tdc bench on commit 20d3c11 read 2 missing codes, a widest code of 2.061
  steps, a monotonic sweep and 53.3% gain error, against 7 codes and 3188% before. With doubled wire
  loads at ss_hot the capture now stops the rings within one slow period of the switch, so the
  amplifier bench's slow-period measure found no two like edges and stopped. The measure takes twice
  the opposite-edge spacing there since commit f406fed.
- **The local gain falls from 11.3 to 11.8 near zero residue to 4.4 to 4.6 at the top of the residue
  range at every corner.** When swn reaches 95% with a 4 ps residue, n2a has already fallen to 0.1 V
  while n2b is still at 0.45 V, so ring A's lead beyond about half a fast stage carries into the slow
  mode only in part. This comes from the switch-over ramp, not a race, and is open with ta_gain.
- **The model bench stopped at ss_hot in its noise sources on the coarse line with the thermometer
  hold.** The TDC noise copy of a node takes every device that node drives, and the hold's NOR on sm
  came with its drains (frz_p, frz) floating, so the DC sweep of sm crossed vdd/2 three times (sign-off
  run of commit c1db394; tt and ff_cold passed by chance). Fix: a device driven by the node whose drain
  or source reaches nothing else in the copy stays in as a gate load with both on its bulk. The TDC
  stage sweeps and noise runs of that run's ss_hot netlist then complete (six stages, 3.5 to 8.4 mV
  rms). The whole model bench at ss_hot on commit 52cc8fc (model, fitted to that commit's transistor
  benches) then met every model row: bandwidth 9.26 MHz, peaking 1.68 dB, jitter 1.50 ps, fallback
  jitter 1.80 ps, ratio settling 224 ns, ramp phase 11.97 ps, spur -37.2 dBc and preset_range_mhz 50.
  No whole .ci/run has been made on that commit.
- **With doubled wire loads at ss_hot the rebuilt amplifier's capture fails at the top of its range,
  and the tdc bench then lost its fine step.** In the sign-off run of commit c1db394 the nominal local
  gain fell to 2.2 between 1.0 and 1.16 τc (τc = 15.3 ps) and some seeds folded, so their transfers
  no longer rose, the bench stopped on the loop-under-mismatch figures and the fine step it had already
  measured (1.913 ps, a stretch row met before) went unrecorded. The largest gap, about 10 τc, nears a
  quarter of the slow period there. Fix in the bench: a seed whose transfer does not rise gives no
  bandwidth figures and a line that says why, so a row that needs them fails as unmeasured while the
  bench's other figures stand. The capture window itself is open with ``margin_tdc_wire2x``.
- **On the redundant TDC the 1% slow preset with the first edge 2 τc early slips at tt.** The model
  bench at tt on commit c2b487e (model, fitted to that commit's transistor benches) meets every model
  row, but its preset_range_mhz fell from 50 to 25: that preset enters saturation about 40 ps a cycle
  from an error of -18 ps and then 23 ps, the saturation gear pulls with no boost, and the phase peaks
  at 345 ps, past the 200 ps of a slip (the other three 1% presets peak at 132 to 140 ps). The entry
  speed decides the boost from thresholds on D (a jump of 12 to the clipped 32, or a step of 16), and
  the decode's new offset moves D near the ends of the range by a fraction of a step. The cause was
  not traced further in this run. Open with the boost sized by the entry speed (review_gears_d2).
- **The rebuild towards one common switching factor (design review T1), and what each step gave.**
  All figures below are amplifier-alone runs (the ta bench's deck, transistors, 14 residues from
  -0.2 to 1.25 τc, runs in a scratch folder on the tree of commit eafe85a with the amplifier
  changed) and are local gains between neighbouring residues.

  - Ideal lines first. With stage 1's switched cells on the common sn (its run gate folded in
    ideally), swn and sn from one ideal two-pole ramp of about 15 ps and no lag, the nominal local
    gain at tt was 7.0 to 8.2 over the whole range. Under seeds 1 to 8, with only the cells
    mismatched, it was 6.5 to 8.7 (worst 19%), and each seed's curve moved as a whole, so the cells'
    own mismatch (the one always-on cell sets the slow period) is of the order of the limit by itself.
  - The same ideal lines with sn 3 ps behind swn gave 4.0 to 13.4. The transfer bends by about 3
    local-gain units per picosecond of lag, because a ring whose edge in flight is a pull-down slows
    differently from one whose edge is a pull-up while only one side has switched.
  - Ideal ramps of about 60 and 120 ps (no lag) did not average the dependence out as hoped. The
    capture then falls in the ramp's tail, so the gain fell to about 7.4, and a slow ramp with the
    arm moved to its end captured the wrong cycle at small residues (gaps of 150 to 290 ps).
  - A device tying each off cell's stack node to the stage node moved the period ratio to 9.55 and
    bent the transfer more (9.0 to 10.8 and down to 4.5). Not kept, so an off cell's stack node
    still floats.
  - Attempt 1 on transistors: stage 1 built from eight identical cells with the run gate in their
    pull-down stack, every switched cell of both rings on one sn and one swn, and swn's driver fed
    through an always-on pass gate that stands in for the extra inverter on sn. With 6-fin line
    drivers (ramps of 13 to 17 ps) the lag came within 0.3 to 1 ps, yet the tt transfer still ran
    5.6 to 10.0, because the lines' shapes differ as well as their timing.
  - Attempt 2: line drivers of 16 and 8 fins into 60 fF per line (ramps of about 60 ps) with the arm
    taken after the ramp. The gain fell below 1 at the top of the range and the capture broke, as in
    the ideal case.
  - Attempt 3, kept: 3-fin line drivers (ramps of 24 ps on sn and 32 ps on swn at tt), a 3-fin pass
    gate and a 2-fin swz inverter, which leaves sn about 1.5 ps ahead of swn at tt and 3.3 ps at
    ss_hot. Nominal local gain 7.0 to 8.4 at tt, 5.9 to 9.9 at ss_hot and 6.3 to 8.9 at ff_cold
    (against 4.4 to 11.8 before). Under seeds 1 to 8 it spans 4.8 to 10.6 at tt, 3.9 to 12.2 at
    ss_hot and 5.2 to 10.8 at ff_cold over the same 14 residues: the driver devices' own mismatch
    moves the lag by a picosecond or so and tilts the curve as above. ta_gain stays open with that
    cause. The lag cannot be cancelled by sizing at every corner, because the p line ramps more
    slowly at ss_hot. A switch whose p and n enables follow one current (for example a series
    bias stack) would remove the lag by construction, and the always-on cell needs larger devices
    against its own mismatch.

Model
-----

- **The DCO period is not additive in the band bits (26.5 LSB at the 63/64 carry with a linear fit).**
  Fix: a quadratic in the switched load, with its curvature fitted on the carries (4.6 to 10.2 LSB
  left).
- **The model passed the temperature ramp on a bank whose carries did not add.** Cause: the model's
  DCO law (seven band loads, one fine load and one curvature, fitted by least squares) gives every
  pair of a carry level the same step, so the model bench's ramp saw only the band search's count
  error (12.9 ps at ff_cold), and the law's own error there (8.5 LSB) gated nothing. Fix: the model
  holds every band of the band search's tables at 0 °C and at the fit temperature as read on
  transistors at fine code 31, in sweeps of eight bands a transient, and a ramp that reaches a band
  not read fails; the ramp runs at every ratio, in ``ramp_phase_every_ratio`` and
  ``ramp_lock_every_ratio``.
- **The fitted law's fine LSB moved 15% across the range, the ring's 3.6%.** With the law's LSB in
  the read bands, the model's level-0 steps in fine codes rose from 23.7 to 26.7 LSB over bands 6 to
  80 at ff_cold, and the ramp at ratio 24 peaked at 19.3 ps at its first level-0 switch each way,
  while pair reads with their own LSB read that carry flat. Cause: the law's one curvature sets both
  the band loads' and the fine bank's growth with load. Fix: each read band carries its own LSB, a
  quadratic in its read period through fine-end reads at both ends of the read table, its middle and
  the 5.0 GHz band.
- **The measured DCO period alternated cycle to cycle.** Cause: the ÷2 stage loads alternate ck cycles
  differently. Fix: the fits average an even number of periods.
- **The model read div_m in the same count and gave 24 slips on ratio steps.** Fix: the model follows the
  divider's latch.
- **The reference modulation was applied one edge late, and the step-response alignment was one dither
  LSB off.** Fix: the reference samples its phase a quarter period after each fall, and the alignment
  uses the period and modulus of the count in progress.
- **model_agreement missed at ss_hot after the line trim (20.9% in the sign-off rerun of commit
  960756d, 21.0% in a loop bench run on commit a32d8d9, whose landing CI failed on it).** Earlier, the
  agreement compared the settling run from its step edge (cycle 1) with a model whose step started
  there, while the settling run's logic already acts on cycle 0 (26.9%, 19.1% and 31.0% at tt, ss_hot
  and ff_cold in the sign-off run of commit 5270143); both then started at cycle 0 from the error
  measured there (16.9%, 19.4% and 15.6% in the sign-off run of commit bda5310). After the trim the
  largest difference, 5.2 ps at cycles 2 to 4, was the model's first correction landing about half a
  cycle ahead of the settling run's. The settling run's response had not moved (over cycles 0 to 7
  with the lines of commit 73891d5, chgtol 1e-17 and no xtrtol it changed by 0.04 ps at most), and
  one try on the model alone, its period-linear DCO made tangent at the lock code instead of code 31,
  gave 25.7% with its first correction a cycle late. Cause: three faults between the runs, each
  noted under logic and co-simulation: d_cosim put every word on the banks 1 ns after the fb_clk
  edge, the settling run's fractional preset was never on the bank, and the model's phase-step run
  started its loop on cycle 1 or 2. Fix: those three, and the model's DCO tangent at the lock code.
  Loop bench runs at tt, ss_hot and ff_cold on the tree of commit ce96786: 6.4%, 16.5% and 11.2%,
  every corner locked.

Noise budget
------------

- **Three of 96 stage spectra at tt came out flat at 1.65e-17 A^2/Hz from 1 kHz to 100 GHz.** That is
  4kT over 1 mohm, the drain-resistance noise of the pull-up, switched off at that bias point, reaching
  the held node, and it would have read L(1 MHz) as -56 dBc/Hz. The same point 1 mV away gives the
  level of its neighbours. Fix: a flat spectrum is run again with the output 1 mV higher, and a point
  still flat fails the bench.
- **.noise found no operating point for the whole coarse line, the whole start chain at ss_hot, several
  copies in one deck, and the whole receiver at ff_cold.** Cause: the arbiters are bistable at mid
  level. Fix: one deck a stage with its own loads only; other cells on the node appear as their input
  devices with drain and source on the bulk.
- **The planted fault dco_band6_load stopped the model bench at tt and ss_hot instead of failing
  cold_start.** In the sign-off run of commit bd9be53 one stage spectrum of the faulty DCO (bias point 47
  at tt, 32 at ss_hot, pull-up half) was still flat 1 mV away, and the bench failed on it, so two of the
  three runs gave no cold_start and the fault counted as not caught, although ff_cold read cold_locked
  0. Fix: a spectrum still flat after the move takes the mean of its nearest sound neighbours on the
  cycle, at most 4 of the 96, and the bench prints how many (``noise_stage_spectra_replaced``). Run
  alone on the faulty netlists it replaced one spectrum at each corner and gave L(1 MHz) of -92.4 dBc/Hz
  at tt and -89.7 at ss_hot.
- **Gamma at phase 0 read about 30% low at ff_cold.** Cause: a ring crossing inside the first half of
  a kick was counted before the kick. Fix: a kick counts from the start of its pulse.
- **The linearity pairs read 13% and 31% error.** Cause: they sat on steep parts of the ISF, where the
  drift of the period between the full and half kick moves the phase. Fix: the pairs sit near the
  peaks of the ISF (phases 0.9 and 0.4).

Benches and simulator
---------------------

- **The settling run started about 3.5 tau_c late instead of 2 tau_c, and its first two TDC
  conversions saturated.** Cause: the logic drives the fine bus from its first fb_clk edge on, so the
  fitted oscillator ran 31 LSB slow until then, and the placement assumed the preset code from time
  zero (14 ps of extra phase at tt, 10 ps at ss_hot and ff_cold). In a run with an interim saturation
  gear that acted on the second saturated update, the first cycles threw the tt run to D = -26, and it
  held the lock window only from cycle 50. Fix: the
  placement runs the oscillator at code 0 up to its first fb edge (17.85 ps against 17.71 ps in a
  one-cycle check at tt), and the model in the agreement starts from the error measured on the settling
  run's first step edge.
- **Two planted DCO faults crashed the model bench instead of moving a row.** With the fixed load ten
  times too large, the band-bit fit's run held no ck edge in its window; with the bit-6 load doubled,
  three ratios shared band 64 at ff_cold and the DCO model stopped on "dco_temperature_ghz must rise".
  A crash is no catch. Fix: the DCO model takes ratios that share a band, and a model that never locks
  leaves the groups that need lock unmeasured (their rows fail as not measured) instead of failing the
  bench.

- **The settling run at chgtol 1e-18 cost about 3.5 times the CPU of the earlier run.** A 13-cycle study
  at tt (datasheet) gave the same codes at 1e-17 with a 20 ps step, at half the CPU, and the settling
  run takes that setting.

- **The whole TDC costs about 36 CPU seconds a conversion, and solver settings do not move it.** A
  deck of two and a half conversions at tt took 95 s for 4339 time points (1147 rejected) and 13311
  iterations, 91% of it in device loading. A third of the points fall at the reference's falling edge
  and a quarter at the fb edge's fall, when the lines and arbiters reset. KLU, abstol 1e-10 with vntol
  1e-5, and a 5 ps largest step changed the count by under 3% or raised it; reltol 2e-3 and trtol 20
  stopped at the supply ramp with "timestep too small". With the amplifier disabled the deck took 59 s.
  The amplifier bench at a 20 ps largest step saved 7% against 4 ps and moved the gaps by up to 0.14
  ps, so it keeps 4 ps.

- **The landing CI of commit 0bed9d4 did not finish within its 120 minutes.** The whole .ci/run had
  taken about 113 minutes here on a clean clone of bd9be53 (spec 4,379 s, faults 2,410 s). signoff
  runs each planted fault with two job slots, and the model bench ran its fits one deck at a time, so
  the dco_band6_load reruns took two rounds of about 20 minutes while most cores stood idle. Fix: the
  model bench runs its TDC sweep as three transients side by side, each with its own warm-up
  conversion, beside the DCO fits, and the loop bench runs its oscillator and detector fits side by
  side. The CPU time is unchanged to within one warm-up conversion a chunk.
- **A looser charge tolerance was tried for the TDC decks and not taken.** Five conversions at tt took
  131 CPU seconds at chgtol 1e-17 against 219 at 1e-18, but the residues came out up to 0.17 ps short
  and the amplified gaps up to 1.8 ps short, a sixth of a fine step. trtol 14 stopped at the supply
  ramp with "timestep too small".

- **The loop decks ran at a seventh of the TDC decks' truncation tolerance.** ngspice cuts trtol from
  7 to 1 for the whole circuit as soon as the netlist holds an XSPICE device, and the settling,
  prerun and ten-cycle decks hold the logic's bridges and d_cosim (the log says "Reducing trtol to 1
  for xspice 'A' devices"). So the settling run's TDC took more time points at chgtol 1e-17 than the
  tdc bench's at 1e-18, and the 13-cycle study above was made at trtol 1 without our knowing it. Fix:
  ``set xtrtol=7`` in every loop deck, and the settling run at the tdc bench's converged chgtol of
  1e-18. On a five-cycle excerpt of the settling run at tt (the deck of the loop bench on commit
  73891d5, rerun with each setting) the codes were the same as at trtol 1 and chgtol 1e-17, the
  ref_clk edges moved under 0.03 ps and the time points fell by 24%. A 16 ns excerpt of the ten-cycle
  run took 42% fewer time points, and the ring ran 66 ppm slower, which the prerun at the same
  settings takes into the fit. The loop bench at tt then printed 1,979 CPU seconds against about
  3,560, locked, with the same agreement of 16.9%.
- **Looser solver settings for the TDC decks were tried again and not taken.** On nine conversions at
  tt against a run at chgtol 1e-19 and a 5 ps step (decks of the tdc bench on commit 73891d5), chgtol
  1e-18 moved the residues by at most 0.027 ps. chgtol 2e-18 took 12% fewer points and 3e-18 19%, with
  the same codes at tt, but at ss_hot 2e-18 moved two codes next to a code edge by one and one
  residue by 5.6 ps (the mux took the next tap), and at ff_cold 3e-18 stopped with "timestep too
  small". 5e-18 and 1e-17 stopped the same way at tt. A 50 ps largest step saved 5% of the points
  and no CPU time, and trap damping (xmu 0.45 and 0.4) added points. The ten-cycle excerpt at a 2 ps
  largest step ran the ring 136 ppm slower and moved two codes by one, and at 2.5 and 3 ps it stopped
  with "timestep too small". The TDC decks keep chgtol 1e-18 and 20 ps, and the ring decks 1.5 ps.
- **A larger idle step and other solver settings were tried a third time and not taken.** After the
  cut of commit 262274a the sign-off still cost about 15,300 CPU seconds. On nine conversions of the
  tdc bench's deck at tt (commit c1f78bd), gear took 1.6 times the points at chgtol 1e-18 and at 1e-17
  put the residues up to 0.14 ps and the gaps up to 1.33 ps from trap's; chgtol 1e-17 and 1e-16
  stopped with "timestep too small" under trap, trap damping and rshunt alike, and itl4 changed
  nothing. A 100 ps largest step cut 7% of the points, but the whole tdc bench at tt then moved 5 of
  36 codes and read a fine step of 1.045 ps against 1.074 for no less CPU, and the loop bench read an
  agreement of 16.4% against 6.4%: the lines' floating nodes carry the idle part's integration into
  the next conversion. The decks keep chgtol 1e-18 and 20 ps. The profile node by node (datasheet,
  CPU time) shows every active window held down by edges running along the lines, so the cost is
  the TDC's devices times its edges, and the budget needs a TDC of about 480 devices or fewer edges a
  conversion.
- **The amplifier bench simulated the whole fine line as its load.** The amplifier's outputs drive
  only the fine line's two input tapers, but the bench ran all 238 of its devices. Fix: the bench cuts
  the tapers (20 devices) from the fine line's netlist and loads the amplifier with them. The nominal
  run at tt took 22.8 CPU seconds against about 70, and its gaps moved by at most 0.14 ps.
- **ratio_settle hid the ratio register's latency.** The model bench counted a ratio step's settling
  from the cycle where div_m changed, which left out the 121 to 166 cycles (484 to 664 ns) that the
  register took to work out the step: three bit-serial divisions and a scan of the whole band table.
  From the write, the steps took 588 to 680 ns on the parameters of the sign-off run of commit bd9be53
  (model). Fix: the bench counts from the write, and the register divides four bits a cycle and finds
  the band by a binary search with a window of eight entries around the crossing, so a write reaches
  the divider in 44 cycles (176 ns). The same parameters then gave 188 to 380 ns, the worst at ss_hot
  after the hot ramp, where one 8-cycle average passes 1 MHz about 200 ns after the change.
- **A code numerator in the ratio register could wrap.** The difference from the chosen band's start
  times 62 was cast to 24 bits, so a target far above the band could wrap to a legal-looking code.
  This was found by reading the RTL and was not seen in a run. Fix: a step is reachable only when the
  difference is below 2^18.

- **The ten-cycle run at d = 2 did not start in lock.** In the sign-off run of commit 601411a its D at
  ss_hot read 0, 2, -15, -17, -22, -20 from cycle -1, so the gap grew for two cycles after the step
  before the first correction arrived, and at cycle 6 it had not closed. Cause: the prerun lasted two
  reference cycles and read the ring from 4 to 8 ns, where it was still settling from its DC start
  (floating off taps, design review U5; a prerun of 33 ns at band 113, code 10 read 4,992.8 MHz over
  3.2 to 7.2 ns and 4,998.3 MHz from 15 ns), and it read it at the floor of the fractional preset,
  because the logic holds the preset's whole code until its loop runs. Fix: the ring is read at whole codes over four fb
  periods after 8 ns with the applied codes logged, and the ten-cycle run starts from an anchor prerun
  at the corrected code (design review U1). A run with the floating taps still in place (loop bench on
  commit 26cb089 at ss_hot, outside signoff with a receiver bench's corner header) then read D of -2,
  -1, -16, -15, -16, -12, -7, -3 and closed the gap.
- **The model's DCO table sits 23 to 53 MHz above the ring in the loop's deck.** At band 108, code 37
  (ss_hot), band 82, code 21 (tt) and band 46, code 25 (ff_cold), where the table gives 5.0 GHz, the
  frequency prerun read 4,970.5, 4,947.1 and 4,976.6 MHz (loop bench on commit 0ea7c09). A correction
  from that one reading moved the code by 9 to 23 LSB on the table's slope and left up to 1 MHz. Fix: a second frequency prerun at the corrected whole
  code, which moved the offset by 0.0 to 1.0 MHz. Open: the table's offset itself, which the model
  bench's presets share.
- **The receiver's first edges after a long idle reference came 4.8 ps early.** With the reference held
  low up to cycle -1 at about 11 ns, the receiver's coupling node drifts up through its 1 Mohm bias, so
  at ss_hot the edge of cycle 0 came 22.4 ps after the source against 27.2 ps for a first edge at 1
  ns, and the delay grew back by 3.2 ps over the next six cycles, which the TDC reads as phase. Fix:
  the anchor prerun and the ten-cycle run run the reference from 1 ns and hold the logic in reset until
  the low half of the reference ahead of cycle -1. The delay at cycle 0 is then within 1.3 ps of the
  first edge's at every corner, and it still grows by 1.1 to 1.7 ps over cycles 0 to 6 (loop bench on
  commit 0ea7c09), from the receiver's own start.
- **The model agreement read 29.6% at ss_hot at d = 2.** Cause: the settling run and the model started
  from presets computed from two lock codes (the loop bench's own DCO fit, band 113, and the model's
  table, band 112) and floored separately, so their phase fell 0.4 and 2.3 ps in the first cycle.
  Fix: one set of block fits for both, the settling run's DCO on the model's table shifted by the
  prerun's reading, one band, whole code and gain, and the settling run's measured frequency difference
  at the preset as the model's oscillator offset (design review U2).
- **The ten-cycle sign verdict could pass a turned-round word.** It compared words[step .. step + d +
  1] with words[step - 1], and at d = 2 words[step] still carries D(step - 1), so with D(0) = +2 and
  the word-sign fault the pre-step word moved the "right" way. Fix: the window starts at the first word
  that carries D(step) and the first move is judged (design review U3). Under the fault the settling
  run, saturated from cycle 6, stopped on a time step too small at 61 ns (``make fault-word-sign``
  on commit 23b05d9), and the bench failed before it judged the ten-cycle run. Fix: the ten-cycle run
  is judged and printed first and the bench fails after it (on commit d9b74cb it read
  ``tx10_sign_ok`` 0 and ``tx10_gap_closed`` 0).
- **make loop printed nothing for about 35 minutes.** Cause: ``signoff sim`` prints a bench's figures
  only when it ends, and the bench's block-buffered output reached its command.log in pieces. Fix: the
  Makefile follows the command.log of each bench and corner while ``signoff sim`` runs and returns its
  exit code, the benches run with PYTHONUNBUFFERED, and the loop bench line-buffers its output.

Open
----

- Word crossing (design review U4): when the fb_clk edge slips late past the falling ref_clk edge, that
  one edge still takes the direct word, possibly mid-change (one load per loss of lock;
  ``crossing_late`` reads one load in the window, and no code outside the words on either side in
  that run). A reference phase step that puts the fb_clk edge within 1.2 ns after the falling edge
  leaves up to six direct loads before the fourth early conversion and the synchronisers hand over.
  No phase information finer than the TDC's sign exists out of range, and any delay in the
  saturated loop breaks the saturation gear's recovery as it is designed now.
- At ss_hot a sweep point on the boundary of bins 3 and 4 read coarse 4 with fine 7 (code 39 between 29
  and 32) in the sign-off run of commit 5270143, so the TDC is not monotonic there. Its bits settled 833
  ps after ref against about 630 ps at the other points, and the residue came out at -16 ps, so the
  residue mux took a later tap than the thermometer shows. The same grid, split into two runs with
  their own warm-up conversions, read monotonic in the run of commit 40269b1, so the outcome at a
  boundary depends on the conversions before it. The residue selection is still not safe against an
  arbiter that resolves late. On the redundant TDC the sign-off run of commit c2b487e read coarse 4
  with fine 7 (code 39 between 31 and 33) at ss_hot on that boundary, with a residue of 12.46 ps: the
  arbiter of tap 4 resolved after tap 9 had fired through the count-3 path. Fix: the thermometer
  bits pass gates that close on the residue edge, so the code carries the count of the path that
  fired. A first version closed them on the mux enable, and the tdc bench at ss_hot then read coarse
  3 with the residue of the count-4 path (code 24 between 31 and 33), because the selection NORs
  follow the latches until the selected tap fires. Closed on the residue edge, the tdc bench at
  ss_hot reads that boundary point as code 32 with no missing code, a widest code of 1.5 steps and a
  monotonic sweep (working tree of commit c2b487e with the hold, transistors).
- The TDC misses code 8n+7 in every bin and 8n+0 is about 3 steps wide. The residue offsets listed above
  (about -1.2 ps in all) and an amplifier gain near 9 leave the last fine code of a bin unreachable.
- The amplifier's local gain runs 4.6 to 11.5 without mismatch and its error reaches 50 to 201% under
  seeds 1 to 8, from the n-side to p-side enable skew.
- The coarse line has 374 devices against a plan of 250, and the fine line 175 against 110 (421 and
  238 before the trim of commit f297408).
- Logic through the OpenROAD flow (flow/run_flow.sh on the RTL of commit 105a372, 3 cores, outside CI):
  54,931 instances at global route, 5,817 flip-flops and 5,818 tie cells, because the only ASAP7 flop
  with an asynchronous reset has both SETN and RESETN. The band table's 96 entries of 46 bits (4,416
  flops, against 60 entries in the plan) set the flop count, the clock power and the routing time.
  Detailed routing left 15,627 violations after its first pass and 2,700 after its second, about 28
  minutes a pass at up to 14 GB, and the run was stopped after 110 minutes in the third pass. Fix: the
  table sized by its use (design review T6). With 1,891 flip-flops and 24,015 instances the flow routed
  with no violation after seven passes in 34 minutes of detailed routing on 2 cores (commit 159f465).
- The TDC word missed its edge. therm_c and therm_f arrive at ref + 1.4 ns (R12) and the decode, the 12
  by 8 multiply, the shifts and two clamped 36-bit adds of the loop filter had to reach the falling
  ref_clk edge at 2 ns. After global route the slow corner (0.63 V with the 5% derate) missed by 3.59 ns
  at 94 endpoints, worst from therm_f[1] to the filter's word. Fix: D and the saturation flag are
  registered after the decode and the loop is designed for d = 2 (design review T3). The routed run of
  ``make flow`` on commit 159f465 then missed by 2.41 ns at the slow corner from the register bank, the
  only flops on the rising edge, to the filter's word with half a period, and by 0.60 ns from D to the
  word with a whole period after global route. Fix: the filter takes G_b, its gear shifts and the
  calibrated flag on the falling edge, and sums the word beside the integrator instead of after its
  clamp (commit f9dcb6a). After global route on that logic D reaches the word with 0.29 ns to spare.
  Still open: the register read port misses by 0.78 ns against its 1 ns output budget and the ratio
  step's divider by 0.13 ns. The change moved the model's fallback limit cycle at tt from 1.27 to
  2.23 ps and jitter_fallback from 1.72 to 2.52 ps (model bench at tt on commits 159f465 and f9dcb6a),
  with every row met; the cause was not found.
- At d = 2 the ten-cycle run at ff_cold stopped with "timestep too small" 68 ps after the delayed
  reference edge (loop bench at ff_cold on commit f9dcb6a; the same deck without the per-block supply
  sources stopped at the same instant, 11.435 ns). Fix: the ten-cycle deck's chgtol tightened from 1e-16
  to 1e-17; the deck then ran past that instant, as it did with gear integration.
- A second clock on fb_clk for the band search stopped clock tree synthesis with CTS-0114 ("overlaps a
  previous clock"): OpenROAD builds one tree a net and takes one clock a net. Fix: fb_clk itself is
  timed at the search rate and the in-lock crossings are bounded by set_max_delay. The same second
  clock had raised the loop bench's logic power to 5.96 mW, because the power scripts counted the fb_clk
  domain at both rates; they now put fb_clk back at 250 MHz.
- The routed run's last step stopped in ``flow/final_checks.tcl``: this OpenSTA times corners as
  scenes and its report_worst_slack takes no corner (STA-0562). Fix: the worst slack of a corner is
  read from report_checks on its scene.
- rst_n reached the fb_clk registers with no synchroniser (timed as a false path), and fb_clk runs up
  to f_DCO / 16 during the band search, faster than the 250 MHz the flow constrained. Fix: a reset
  synchroniser in each clock domain and fb_clk timed at 1,350 ps (design review T8).
- The sign-off's CPU (attempts recorded in the datasheet's CPU section and in the time-step notes
  above): before the cut the sign-off rerun of commit 73891d5 printed 39,852 CPU seconds in the benches
  and 5,285 in the fault reruns on a loaded machine (28,092 for the benches in the idle run of
  bd9be53). The cut trimmed the lines to 797 TDC devices, moved the convergence reruns to ``make
  convergence``, set xtrtol in the loop decks, made the model bench's sweep one transient and cut the
  settling run to 40 cycles; solver settings that moved the residues or gaps (chgtol 1e-17 on the TDC
  decks) were not taken. The .ci/run of commit 262274a on 8 idle cores printed 12,733 CPU seconds in
  the benches and 2,472 in the fault reruns, and took 51.5 minutes: still over the 12,000 CPU seconds
  and 35 minutes aimed at, and over 2 hours on 2 cores (``ci_cpu_budget``). What is left is the TDC
  conversions themselves (about 20 to 28 CPU seconds each, a quarter of their time points in the reset
  at the falling reference edge), the ten-cycle run's rings at a 1.5 ps step, and the model bench's
  rerun at three corners for dco_band6_load. The third attempt (above, "A larger idle step and other
  solver settings") leaves the budget out of reach until the TDC has about 40% fewer devices or
  edges, which belongs with the rebuild of the amplifier and the fine line. The .ci/runs of commits
  54a471f and b84431a, on the same benches, printed 12,269 and 14,247 CPU seconds in the benches and
  3,263 and 2,619 in the fault reruns, and took 58.9 and 57.5 minutes: the same decks spread by up
  to about 16% from run to run.
- Logic: a 2% manual preset slips at tt and ss_hot and does not fit one band's fine range at ff_cold
  (R1 asks for 1%, which is met). After the hot ramp the ss_hot ratio steps still reach 30 to 47 ps of
  phase error, because one drift figure scales the pre-step for every band. The logic has 5817
  flip-flops, 4416 of them in the band table.

Loop at d = 2
-------------

- **A cold start at tt ended in cal_fail once the model held the bank's own band periods** (ratio 20
  from 0 °C, the sign-off run of commit 550560e on a clean clone). The band search and the ratio entry
  were good, but in the pre-lock a capture ended with the integrator 3.5 codes off where the saturated
  pull was 3.3 codes, so the phase sat just outside the TDC range, walking away at 0.1 ps a cycle, and
  the pre-lock timed out after 65 µs. Cause: before calibration the integrator was held while D was
  saturated, and the capture's counts cannot see the 0.2 codes left between the two. Fix: the
  integrator takes a saturated D before calibration at 1/64 of its rate; replayed on that run's
  parameters the cold start locks at 1,876 µs.
- **The saturation gear for d = 2 and the word crossing out of lock failed together.** Each passed the
  logic bench on its own branch (commits bdff092 and c4fee39), but merged, the cases ``gear_tau6``
  and ``gear_tau8p9`` (an excursion past the TDC range did not halve, the gear acted in 4 episodes)
  and ``crossing_early`` (only 14 loads inside the crossing window) failed. Cause: the crossing's
  handshake holds the words from the fourth early saturation in a row, which delays the pulls that
  the new gear starts from the first saturated update. Through the handshake a word reaches the
  DCO about two cycles later than directly and a new one is offered about every five cycles, so the
  gear's integrator, still fed every cycle, wound up further during the 1 ns step's walk back (second
  excursion 524 ps at τc = 6 ps against 475 ps with the handshake off). ``crossing_early`` failed for
  another reason: the boost now puts the word on its lower rail at once, where the bus does not change,
  so fewer loads fell inside the window. Fix: while the handshake holds the words, the saturation
  gear's integrator takes 1/64 instead of 1/32, and a late saturation ends the handshake unless it
  began with a late slip, since a late edge lies before the falling edge (logic bench on commit 373ea82:
  second excursions 242, 268 and 305 ps after the 1 ns step at τc = 6, 8.9 and 13 ps; 65 and 237
  loads inside the window in the early and late slips, none of them direct, none outside the words on
  either side). The gain bench now models the handshake flag, because the filter reads it.
- **At d = 2 a 1% manual preset slipped again, and so did a 0.8% capture step.** The sign-off rerun
  of commit 42dd242 printed preset_range_mhz 25 at every corner and capture_slips 4 at tt and ss_hot.
  Cause: the gear engaged on the third saturated update and its first word reached the DCO three
  cycles later, so a 1% walk of 40 ps a cycle went on for five cycles before any saturated pull
  arrived, and half the range with 1/32 into the integrator then took the rest out too slowly. In a
  behavioural loop at d = 2 every fixed pair of saturation gains either slipped the 1% preset at one
  corner or limit-cycled across the range (describing-function pole 1.08 for alpha 1, beta 1/8).
  Fix: the gear of alpha 1/2 and beta 1/32 acts from the first saturated update (describing-function
  pole 0.990), and a phase that enters saturation faster than that pull gets two boosted updates
  (model bench at tt, ss_hot and ff_cold on commit bdff092 of the gear's first branch:
  ``preset_range_mhz`` 50 at each).
- **The saturated D still carried the fine count.** With the coarse line off its end, D read +28 and
  -31 in the model's tt fits and ±36 on the logic bench's nominal table, so the gear pulled up to 25%
  differently on the two benches. Fix: the filter takes a saturated D as ±32 steps.
- **The boost had to be sized between the fast corner and a 1 ns phase step.** With 8 steps a boosted
  update into the integrator the 1% preset at ff_cold walked to 209 ps; with 12 and 16 steps the
  second excursion after the logic bench's 1 ns step reached 524 to 569 and 686 to 861 ps, more than
  half the first, because the boost turns a phase step into a frequency error (model and logic bench
  runs on working trees before commit 0fc23c1 of the gear's first branch). Fix: 10 steps into the
  integrator, and twice and then once the range.
- **A 0.2% preset at ss_hot overshot to 179 ps** (model bench at ss_hot on commit 0fc23c1). Cause: on the first update after the filter starts,
  the step from the reset D of 0 read as a fast rise and boosted the next saturated update. Fix: no
  rise and no fast entry on the first update of a run.
- **At d = 2 a frequency step of 1.6% cannot be captured without a slip.** It walks 64 ps a cycle, and
  the first word that sees saturation reaches the DCO on the third edge after it, so the phase is near
  192 ps, one output period less 8 ps, before any correction. Stopping it there would need nearly the
  whole step in the integrator on the first saturated update, which is the boost that turns a 1 ns
  phase step into a frequency error (above). ``capture_slips`` counts the slips of the largest step
  that relocks, and ``capture_clean_mhz`` gives the largest with none.
- **At d = 2 the fallback limit cycle rose from 0.79 to 2.23 ps at tt** (spur -41.5 to -27.1 dBc). In
  fallback the tracking gear acts on D = 8(c - 4), which is 0 over a whole coarse bin, and the
  integrator trims the frequency only when the phase reaches a bin edge. At d = 2 three edge samples
  pass before the first correction lands, so three integrator kicks reverse the drift and the phase
  hunts from edge to edge across the bin at about 1.3 MHz, inside the jitter band. A tracking beta of
  1/1024 in both modes would also move the amplifier loop to 8.3 MHz. Fix: the filter reads the mode
  flag, and in fallback the tracking gear integrates at a quarter of its beta.
- **With the DCO of U5 the 1% fast presets slipped at tt again** (``preset_range_mhz`` 25, model bench at
  tt on commit 569e092; the fast presets peaked at 564 and 573 ps). Cause: the boost never fired. With
  the first edge 2 τc late the last unsaturated D read -19 and the jump to the clipped -32 was 13
  steps, under the 16 that counted as fast, and with the first edge 2 τc early the first update of the
  run was already saturated, with no step to read. The halved integrator under the handshake added to
  it: without the boost the same presets peaked at 422 ps with 1/32 under the handshake and 331 ps
  with no handshake at all (scratch reruns of the preset scenario on that run's tt model). Fix: a
  jump of 12 steps to the clipped D counts as fast, and a saturated first update after a load takes
  the boost. Both presets then peaked at 132 and 133 ps in the same reruns.
- **At ff_cold the 1% fast preset with the first edge early still slips** (model bench at ff_cold on
  commit 830442e: peak 223 ps, the late start 195 ps; ``preset_range_mhz`` 25, 50 at tt and ss_hot).
  Cause: at ff_cold a 1% walk is about 53 fine steps a cycle against 34 at tt, and the boost puts
  only 10 steps each into the integrator. Reruns of the ff_cold preset scenarios on that run's model
  with the RTL of commit 9ac3c13 changed in scratch copies: the integrator at 1/32 under the handshake
  gave 192 ps (a 1% fast preset with the late start 165 ps), and 11, 12, 13 and 16 boost steps gave
  185, 152, 131 and 131 ps, with 1% at tt and ss_hot unchanged. The logic bench at each of three of
  those sizes then failed a case it passes with 10: 16 steps ``gear_tau8p9`` (an excursion past the
  TDC range did not halve after the 1 ns step), 12 steps ``gear_tau13`` and 11 steps
  ``crossing_early`` (one direct load inside the crossing window). A fixed boost cannot serve both, so
  it stays at 10. A fix would size the boost's integrator share by the entry speed that the gear
  already reads. Open (``review_gears_d2``).
- **The direct word crossing missed setup at the slow corner by 0.053 ns** (``make flow`` on commit
  c4fee39). The path ran from crossing_hold through the direct/handshake select, the dither's adder
  and increment and the encoder to fine_held. Fix: the dither encodes the whole part of both words at
  once, shifts the thermometer by one unit for the carry, and the direct/handshake choice is the last
  gate before fine_held.
- **At global route the new hold term missed the falling edge.** ``make flow`` on commit 569e092 (stopped
  in detailed routing) gave -42.5 ps at the slow corner from therm_c through in_range_now and hold_next
  to wrap_hold: synthesis had folded the two compares of the saturated ends into the decode's ones
  count, 0.61 ns from the input. Fix: hold_next written from the saturated ends directly and both
  compares kept as nets of their own (commit 830442e, same logic bench figures, the two expressions
  equal over every input). The routed run of that commit then missed elsewhere: the TDC word to D
  by 0.121 ns, through a half adder of the decode's count that drives a long net (+49 ps on commit
  c4fee39). Open in ``flow_setup``.
- **Merged, the logic had 2,003 flip-flops, over the 2,000 of ``logic_flops``.** Cause: the handshake's
  offered words and the registered read port (67) on top of the gear's 15. The RATIO write is now kept
  as five bits and one flag for the upper bits, which no legal ratio sets, so ratio_step sees the same
  value; the landed logic has 1,977.
- **The model bench's DCO fits read a code within the band keepers' settling.** Each code is held 11
  periods and read after 3 edges, about 0.6 to 2 ns after a change, while a change that sets a band
  bit settles within 0.1 LSB only after 1.2 to 2.7 ns at tt (one 34.5 ns transient on the DCO of
  commit 53e438a). A fit that waits for it (3 ns from start, 2 ns after a slow change, codes in the
  order that settles fastest) was written but not run, and the dco bench that shared its helpers
  stopped on a read-flatness check dominated by edge-timing noise, so both were reverted. The loop
  bench does not rest on this: it reads the ring settled in its preruns and carries the measured
  offset into the settling run and the model.
- **The landing sign-off of commit b67ab70 lost lock at tt.** The settling run's D fell to -15 in the
  acquisition gear and then sat between -1 and -4 for twenty cycles in the tracking gear, while the
  integrator still had about 0.2 LSB of the preset's 1.14 LSB error to take out at a 256th of G_b D a
  cycle. On that tail the phase ramped to -4.6 ps, where the TDC's code table jumps from -4 to -7
  (the uneven amplifier gain behind ``tdc_missing_codes``), and the -7 in cycle 32 left the ±6 window
  of the last ten cycles (loop bench at tt in the landing run and on b67ab70 outside CI, transistors
  with the behavioural oscillator of the settling run). The model's response had the same tail. Cause:
  the acquisition gear (alpha 1/4, beta 1/64) has its slowest pole at 0.921 at d = 2, so it hands a
  frequency error to the tracking gear (0.956) after its 24 cycles. Fix: beta 1/32 in the acquisition
  gear once the TDC step is calibrated (a double pole at 0.860, 0.935 to 0.939 for loop gains of
  0.5 to 1.53). The same run at tt then settles in 13 cycles with D between -1 and 2 over the last
  ten (commit 9b1cc78).
- **Beta 1/32 before calibration failed the logic bench's noisy cold start.** With tau_c = 6 ps, G_b
  is twice the calibrated value until the TDC step is measured, and the calibration's relocks run in
  the acquisition gear, where beta 1/32 at that gain puts a pole at 1.002. The calibration dropped 64
  saturated shots and failed (``noisy_lock``). Fix: until the step is calibrated the acquisition gear
  integrates at half its beta (1/64, pole 0.969 at twice the gain), as it did before.

Logic flow and power
--------------------

- **The TDC word to D missed setup by 0.121 ns at the slow corner** (``make flow`` on commit 830442e).
  Cause: the kit's adder map in the stock flow (``extract_fa`` and its techmap) builds every half adder
  of the decode's ones count from HAxp5, a cell that the kit's don't-use list bars elsewhere and that
  the resizer cannot swap for a stronger one; one drove 4.9 fF at a 202 ps slew. Fix: the adder map is
  left out (``ADDER_MAP_FILE`` empty in ``flow/config.mk``) and abc maps the adds. Two flow runs on the
  RTL of commit 32a16b1 with that change (3 cores each, outside CI, on a machine shared by three flow
  runs) routed with no violation and +0.060 ns of setup slack at the slow corner (+0.357 ns fast), hold
  +62.6 and +13 to +15 ps. The logic grew from 28,989 to 31,889 cells, and the flow took 6,400 CPU
  seconds and 42.5 minutes against 5,298 and 35.1 before. A core utilisation of 35% instead of 45% gave
  the same slacks, 31,952 cells and 6,193 CPU seconds, so it stays at 45%.
- **With clock gates on the units idle in lock, the logic bench failed 22 cases.** The cold start ended
  in cal_fail with a TDC step of 0 fs, the tdc_cal constant never having taken its reset value. Cause:
  the bench holds rst_n low from time zero, so no edge of rst_n occurs, and an asynchronous reset branch
  runs in simulation only on a clock edge; the gates' enables come from the same unreset registers, so
  the gated units saw no edge at all during reset. Fix: each gate is open while the reference domain's
  synchronised reset is low. The logic bench then passed every case.
- **A case analysis of 0 on a clock gate's enable made OpenSTA's report_power stop with a segmentation
  fault.** The power scripts give each closed gate's output a clock of 1 ms period instead, which OpenSTA
  takes as its toggle rate.

Sign-off in CI's time
---------------------

- **A band sweep stopped with a time step too small at its last point** (ff_cold, bands 45 to 52). The
  same deck ran through with its stop of 22.05779 ns written as 22.058 ns; the cause inside ngspice was
  not found. Fix: a sweep's stop is rounded up to a whole picosecond.

- **The fitted oscillator law read 18 LSB above the ring at tt, and settling was not the cause.** The
  loop bench's preruns read the ring 46.6 MHz below the law at tt (band 83, code 24). A study at tt ran
  the same band and code in the fit's deck held from the DC point, in the same deck after a step from
  code 0 read 1 ns and 5 ns later, and in the prerun deck with the logic on the bank: all read
  4952.6 MHz within 0.03 MHz. Reading each of the fit's 15 codes settled moved the law by 0.2 LSB
  only. Cause: the table's form. Each band bit's load was solved alone from its read at the top code,
  but the loads do not add (band 81 reads 104.4 ps of load against 98.1 ps for its bits), the one
  curvature term sat at the end of its scan (+1 per ns), and the fine ends were read in the guessed
  band 81 while the law served band 83. Fix: each code runs alone from the DC point and is read from
  4 ns, the table is fitted by least squares over every read with a curvature scan of -4 to +8 per ns
  that fails at either end, and the fitted band is read at its own fine ends when the check runs were
  in another band. The loop bench at tt on the working tree then read the prerun 2.2 MHz (0.85 LSB)
  below the law; the sign-off run gives the other corners.
- **Three sweep transients moved one TDC conversion of the fits.** With the sweep split into three
  transients, each with its warm-up conversion, the conversion at 27.072 ps read fine count 4 in its
  transient where the single transient read 5; it lies on that code's edge. The lock offset moved from
  27.628 to 27.903 ps at tt and nothing else in the code table or τc moved. On its own this moved the
  model bench at tt to a bandwidth of 9.786 MHz (9.880), a ratio settling of 276 ns (224) and a ramp
  phase of 13.10 ps (12.39) (the model with the old DCO table and the new code table).
- **The model rows at tt moved with the corrected oscillator law.** The model bench at tt on the
  working tree of this change, against its figures with the old fits: bandwidth 9.700 MHz (9.880),
  peaking 1.752 dB (1.744), ratio settling 240 ns (224), ramp phase 10.99 ps (12.39), jitter 1.143 ps
  (0.985), spur -43.96 dBc (-43.03), ``preset_range_mhz`` 50 (25). The fine LSB at 5.0 GHz is now
  2.614 MHz (2.535) and the model locks at code 42.9 where it locked near 24.3, so the noiseless limit
  cycle of the dither is 0.712 ps (0.428), which carries the jitter's rise; its random part is
  0.894 ps (0.887). Every row is met.
- **The settling run cannot be shortened to the settled cycle plus ten.** The agreement with the model
  samples 40 reference cycles of the settling run, so the run stays 40 cycles long though its lock
  verdict needs only about 24 at tt (settled in 14).
- **No single setting made global route overflow on this logic.** A top routing layer of M5 routed
  with no overflow (M6 and M7 carry almost nothing), M4 is refused at the floorplan because the clock
  routes on M4 (a crash, no measured stop), and core utilisations of 80 and 87% placed and routed
  cleanly because the placer lowers its own target density. The layout fault is therefore a
  utilisation of 95%, which global placement reports (GPL-0301) and which the flow bench reads.
- **A lower placement density was not shown to help detailed routing.** The clean flow inside a
  sign-off copy outside CI routed in seven passes (6,751, 881, 516, 6, 1, 1 and 0 violations; 3,073 s
  and 7,771 CPU seconds on 3 cores of a shared machine). With ``PLACE_DENSITY`` 0.55 the first pass
  left 6,589 violations; that run was stopped in its second pass to free the machine for the sign-off
  run, so it gave no slack or CPU figure and the density stays 0.60.
- **The flow ran its detailed router on one thread in the sign-off.** The flow took its core count from
  ``nproc``, and the sign-off sets ``OMP_NUM_THREADS=1`` for its benches, which ``nproc`` reports as
  one core; the ``.ci/run`` of commit 3c75a90 on a clean clone reached the first detailed-route pass
  58 minutes in and ran it at one thread (60% of the pass after 16 minutes), so its flow bench was
  stopped and that run gives no flow row. Fix: ``flow/run_flow.sh`` counts the cores with
  ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT`` unset and writes the count into the flow log.
