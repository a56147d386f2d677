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
- **Runs holding the TDC stopped with "timestep too small" at its inputs.** Cause: not found. It appears
  whenever the largest step is 5 ps or more and never at 3 ps. Fix taken: the settling run caps the
  step at 3 ps, which sets its CPU time.

Open
----

- The time amplifier's transfer in the whole TDC is monotonic with a slope of 8.0 over residues of 2.5
  to 10.6 ps at tt, but it carries a +17 ps offset, so the fine count runs from about 2 to 8 across a
  coarse bin and one code per bin boundary is missing. On its own the amplifier's gain in 2 ps steps
  runs from 6.8 to 9.8, not yet within ±4%. Only tt has been run since the change.
- τc is 15.1 ps at ss_hot, against 13 ps. The buffers need about 15% more speed.
- A fine arbiter can resolve late, crossing vdd/2 1.96 ns after ref, because it has no regeneration.
- The lowest coarse bin at ss_hot gives a 28.7 ps residue, and the highest at tt reads about 12 ps low
  (both seen before the amplifier change).
- The DCO's fine LSB at ss_hot is about 4.75 MHz at 5 GHz, against 4 MHz.
