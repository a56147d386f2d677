gruen-tile ADPLL datasheet
==========================

gruen-tile multiplies a 250 MHz reference by N = 16 to 24 (4.0 to 6.0 GHz) for one tile of an
accelerator. It runs from 0.7 V ±5% over 0 to 100 °C on the ASAP7 kit. Every analog block is a
transistor-level subcircuit (pre-layout schematic), the loop logic is synthesisable SystemVerilog, and
the loop's long behaviour comes from a real-number model fitted to the block benches at each corner.
Every figure below names its run and says whether it comes from transistors or from the model. Rows
that are not met yet are listed, with their causes, in ``signoff/pending`` and in the results table of
the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5%
   * - ``ref_in``
     - in
     - 250 MHz reference, CMOS levels, through the distribution's source impedance
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``reg_write``, ``reg_addr[3:0]``, ``reg_wdata[15:0]``
     - in
     - register port, written on the rising edge of ref_clk
   * - ``reg_rdata[15:0]``
     - out
     - register read data
   * - ``locked``, ``cal_fail``
     - out
     - status, also in STATUS
   * - ``clk_out``
     - out
     - tile clock into a 50 fF load

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Content
     - Reset
   * - 0
     - CTRL
     - [0] enable, [1] fallback (coarse line alone), [2] manual start, [3] recalibrate the TDC from
       tracking (write 1, not stored)
     - 0
   * - 1
     - RATIO
     - [4:0] N; only 16, 18, 20, 22 and 24 reachable with a fine code in 8 to 54 are taken, any other
       write sets ratio_error. A read gives the active ratio.
     - 20
   * - 2
     - GAIN_ACQ
     - [3:0] alpha shift, [7:4] beta shift of the acquisition gear (alpha = 2^-a, beta = 2^-b)
     - 0x62
   * - 3
     - GAIN_TRACK
     - the same for the tracking gear
     - 0x83
   * - 4
     - MANUAL_BAND
     - [6:0] band for manual start, idle and calibration failure
     - 64
   * - 5
     - MANUAL_CODE
     - [11:0] fine code, Q6.6, for the same
     - 1984
   * - 6
     - MANUAL_GAIN
     - [11:0] loop gain G_b, Q4.8, for manual start
     - 128
   * - 7
     - STATUS
     - [0] locked, [1] lock_lost (sticky, write 1 to clear), [2] cal_fail, [3] ratio_error (sticky, write
       1 to clear), [7:4] sequencer state
     - 0
   * - 8
     - TDC_STEP
     - calibrated TDC step in fs, read only
     - 1500
   * - 9
     - LOOP_GAIN
     - G_b in use, Q4.8, read only
     -
   * - 10, 11
     - BAND, CODE
     - band word and integrator (Q6.6), read only
     -
   * - 12
     - TABLE
     - [6:0] first stored band, [13:8] band count, read only
     -
   * - 13
     - DRIFT
     - [7:0] drift band switches, [15:8] rejected relearns, read only
     -

The sequencer states are 0 idle, 1 band search, 2 band gains and offsets, 3 band select, 4 pre-lock, 5 TDC
calibration, 6 lock (acquisition gear), 7 track and 8 calibration failed.

Operation
---------

After reset the DCO runs at the idle setting of MANUAL_BAND and MANUAL_CODE. When CTRL.enable is set,
band search counts fb_clk over 256 reference cycles to find the band for the target, then measures
every band from 3.65 to 6.6 GHz (up to 96 bands) at fine codes 0 and 62 over 2048 cycles, which gives each band's centre
and gain K_b, and counts each neighbouring-band offset four times over 8192 cycles. A cold start to lock takes 5 to
9 ms on the model (about 1.3 M reference cycles at tt on the logic bench's nominal model). The loop then locks with the measured gain, holds
lock for 512 cycles and calibrates the TDC step with 128 short walks of +m and -m fine LSBs. The gain is
normalised as G_b = Δf_out / (T_ref K_b), so the loop's response is set by alpha and beta alone.

In lock the TDC error D is taken on the falling edge of ref_clk and reaches the DCO on the next rising
edge of fb_clk (loop delay d = 1). The filter runs 24 cycles in the acquisition gear (alpha = 1/4,
beta = 1/64) and then tracks (alpha = 1/8, beta = 1/256). The six fractional bits of the word are
dithered by a first-order sigma-delta modulator at the fb_clk rate. Lock is declared when the mean of
D over 32 cycles is inside ±6 fine steps (±1 coarse step in fallback) with no saturated cycle, and loss
of lock trips after 4 saturated cycles in a row. Once the TDC step is calibrated (and in manual start),
the third saturated update in a row switches the filter to a saturation gear that pulls by the whole
TDC range a cycle and integrates at an eighth of it, so a pre-step error larger than the saturated
pull is still walked out. Before calibration the integrator is held while D is saturated. Drift tracking moves the band by one when the fine
code leaves 8 to 54 and adds the learned offset on the same fb_clk edge. A ratio write pre-steps band
and code from the band table scaled by the present drift, and div_m goes out one update ahead of them
because the divider latches it for the count after the current one. The logic must give div_m to the
divider within 8 top-code DCO periods of fb_clk (0.68 ns at ff_cold). A mode change takes effect on one
reference edge and leaves the code unchanged.

With CTRL.manual set the sequencer skips calibration and starts phase lock from MANUAL_BAND,
MANUAL_CODE and MANUAL_GAIN. The transistor loop runs start this way.

Blocks on transistors
---------------------

Figures from the whole sign-off run on a clean clone of commit 40269b1 (dco, refrx and tdc benches,
transistors), except the amplifier's periods and nominal gains, which come from amplifier bench runs
(``benches/ta_bench.py``) on commit c156bd9, also transistors. The TDC's code figures come from the
sign-off run of commit 5270143, whose sweep is one run with one warm-up conversion. The analog blocks
have not changed since commit 40269b1, and the dco, refrx and amplifier figures of the 5270143 run are
the same.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_hot
     - ff_cold
   * - DCO lowest / highest frequency, GHz (dco)
     - 2.43 / 9.35
     - 1.565 / 6.84
     - 3.598 / 11.78
   * - Least band overlap / largest band step, fine LSB (dco)
     - 37.4 / 24.6
     - 37.6 / 24.4
     - 37.6 / 24.4
   * - Fine LSB at 5.0 GHz, MHz (dco)
     - 2.45
     - 3.70
     - 1.58
   * - Band gain at 5.0 GHz, MHz a band (dco)
     - 58.5
     - 88.4
     - 38.4
   * - DCO power at 5.0 GHz, mW (dco)
     - 1.50
     - 1.00
     - 2.19
   * - Output buffer duty, worst edge into 50 fF (dco)
     - 49.3%, 9.2 ps
     - 49.3%, 14.9 ps
     - 49.3%, 6.3 ps
   * - Divider miscounts at the top code, ratio-step errors (dco)
     - 0, 0
     - 0, 0
     - 0, 0
   * - Divider delay ck to fb_clk, ps (dco)
     - 41.6
     - 59.2
     - 31.4
   * - Receiver delay / edge, ps (refrx, 40 cycles)
     - 25.4 / 8.5
     - 34.4 / 13.9
     - 19.6 / 5.7
   * - Receiver node x, lowest to highest, V (refrx)
     - 0.024 to 0.676
     - 0.028 to 0.637
     - 0.017 to 0.718
   * - Coarse buffer delay τc, ps (tdc)
     - 8.86
     - 12.34
     - 6.81
   * - Mean code width (fine step), ps (tdc)
     - 1.074
     - 1.543
     - 0.851
   * - Widest code over the mean (tdc)
     - 1.55
     - 8.0 (a non-monotonic point)
     - 2.00
   * - Missing codes in 2.1 bins (tdc)
     - 31, 39
     - 30, 31, 38
     - 31, 39
   * - Latest TDC bit after ref, ps (tdc; the logic reads at 1400)
     - 474
     - 833
     - 368
   * - Amplifier fast / slow ring period, ps, ratio (tdc, nominal)
     - 44.1 / 345.1, 7.83
     - 58.1 / 464.9, 8.00
     - 35.4 / 274.6, 7.76
   * - Amplifier fitted gain, local gain range (tdc, nominal)
     - 7.59, 4.6 to 11.5
     - 7.81, 5.6 to 11.3
     - 7.09, 4.5 to 11.4
   * - Amplifier gain error over seeds 1 to 8, % (tdc)
     - 50.1
     - 200.6
     - 56.5

With the wire loads doubled (the run of commit 5270143, ss_hot) the fine step is 1.85 ps, the widest
code 2.07 steps, four codes are missing and the amplifier's gain error is 88.9%.

The fine LSB is at most 3.70 MHz at 5 GHz at every corner, so the dither moves the phase by at most
about 3 ps in one reference cycle and the noise budget carries the measured LSB. The band step stays
under 30 LSB at every corner with the plan's wire loads. With the wire loads doubled it is 28.6 LSB at
ss_hot and 30.8 LSB at ff_cold, where the overlap is still 31 LSB.

Arbiter decision time at ss_hot, from the arbiter deck of the tdc bench (transistors):

.. list-table::
   :header-rows: 1

   * - Input gap, ps
     - +0.1
     - -0.1
     - +0.3
     - -0.3
     - +1
     - -1
     - +3
     - -3
     - +10
     - -10
   * - Decision, ps
     - 45.7
     - 65.9
     - 39.2
     - 45.4
     - 31.8
     - 32.7
     - 25.7
     - 24.0
     - 17.1
     - 20.5

The last fine code of each coarse bin (8n+7) never occurs, at ss_hot 8n+6 goes missing too, and the
neighbouring codes are up to about 2 steps wide. At ss_hot one sweep point on the boundary of bins 3
and 4 read code 39 between 29 and 32 (its bits settled 833 ps after ref and its residue came out at -16
ps), so the TDC is not monotonic there; tt and ff_cold are. The residue carries offsets of -0.35 ps from the replica path,
-0.35 ps from the mux and -0.48 ps from the output stage and amplifier loads, and the amplifier's gain
is near 9 in the whole chain. The amplifier's local gain spreads 4.6 to 11.5 because the n-side and
p-side enable lines of the switched cells are skewed by one inverter delay. Both are open.

Time step and tolerance
-----------------------

Every TDC deck runs with chgtol 1e-18 and a 20 ps largest step. The tdc bench reruns two conversions
at half the step and at chgtol 1e-19 in each run. In the sign-off run of commit 40269b1 the codes were
unchanged at every corner and the residue moved under 0.05 ps, while the amplified gap moved up to 3.4
ps at ss_hot (about a quarter of a fine step at the fine line's input). The amplifier bench gave the same gaps
within 0.1 ps at 1, 2, 4 and 8 ps largest steps and runs at 4 ps.

The settling run was checked over its first 13 reference cycles at tt (transistor TDC, fitted
oscillator, on the blocks of commit 0b4485a):

.. list-table::
   :header-rows: 1

   * - chgtol, largest step
     - CPU, s
     - D over cycles 1 to 13
   * - default, 3 ps
     - 231
     - 28 22 22 16 8 3 -2 -6 -8 -4 -12 -12 -14
   * - 1e-18, 6 ps
     - 726
     - 28 24 23 18 11 3 4 -7 -12 -13 -13 -13 -13
   * - 1e-17, 6 ps
     - 469
     - 28 24 23 18 11 3 4 -7 -12 -13 -13 -13 -13
   * - 1e-17, 20 ps
     - 367
     - 28 24 23 18 11 3 4 -7 -12 -13 -13 -13 -13
   * - 1e-16, 20 ps
     - 219
     - 28 24 23 17 10 3 4 -7 -12 -13 -13 -13 -13

The settling run takes 1e-17 and 20 ps. The ten-cycle run judges only counts and signs and takes 1e-16
at the ring's own step of 1.5 ps.

Model
-----

The model bench fits the DCO (band bits, fine ends and carries, with bands near all five ratios at 0 and
100 °C), the divider (delay and latch point) and the TDC (one coarse bin at τc/16 and the saturation
points) at its corner on transistors, writes the model's parameters and runs the real-number model
around the unchanged logic in Verilator, at the corner's temperature (the ramps start at 0 °C). The
cold start runs with reference and DCO noise that give about 5 ps rms of phase error, the jitter limit.
The model's z-domain check (``model/loop_response.py``) gives 7.80 MHz and 1.43 dB for the tracking
gains at d = 1.

Figures from the model bench in the sign-off run of commit bd9be53 (model, fitted to transistor runs
that the bench made at that corner; generated by ``benches/datasheet_figures.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band for 5.0 GHz (fit)
     - 87
     - 112
     - 50
   * - Fine LSB at 5.0 GHz (fit), MHz
     - 2.41
     - 3.69
     - 1.56
   * - Largest carry error of the DCO fit, LSB
     - 4.59
     - 10.2
     - 7.52
   * - DCO period against temperature, ppm/°C
     - 824
     - 776
     - 863
   * - τc at the corner, ps
     - 8.86
     - 12.3
     - 6.81
   * - Cold start locked with noise at the jitter limit (1 yes)
     - 1
     - 1
     - 1
   * - Fallback locked (1 yes)
     - 1
     - 1
     - 1
   * - Bandwidth, MHz
     - 7.7
     - 7.29
     - 8.31
   * - Peaking, dB
     - 1.58
     - 1.63
     - 1.45
   * - Fallback bandwidth, MHz
     - 7.15
     - 7.38
     - 8.58
   * - Worst one-step ratio change to 1 MHz, ns
     - 76
     - 92
     - 16
   * - Slips over the ratio steps
     - 0
     - 0
     - 0
   * - Lock-flag drops over the ramps
     - 0
     - 0
     - 0
   * - Largest phase error over the ramps, ps
     - 9.95
     - 10.5
     - 9.53
   * - Capture range, MHz
     - 40
     - 80
     - 20
   * - Largest manual preset that locks with no slip, MHz
     - 50
     - 50
     - 50
   * - Dither error over a 10,000-cycle hold at a 4 MHz LSB, LSB
     - 0.01
     - 0.0137
     - 0.0134

A preset range of 50 MHz means that manual-start presets of ±1% with the first edge 2 τc early or late
lock with no slip (R1). The 10,000-cycle hold at a 4 MHz LSB (R4) keeps lock with no slip.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every jitter figure
here is an estimate built from simulated sensitivities and device noise, carried through the loop's
transfer functions (``model/noise.py``, run by the model bench at every corner). Jitter is integrated
from 1 to 100 MHz at 5.0 GHz. The sources are:

- DCO. The impulse sensitivity function comes from one transient of the DCO at the 5.0 GHz code with
  outbuf and divider as its load: 34 charge kicks of 1.5 fC (about 1% of q_max) into one ring node,
  each read as a step in the ring's crossings. The drain-current noise of one stage comes from .noise
  at 48 bias points of the unkicked cycle. The white and flicker parts of the phase noise follow from
  the cyclostationary ISF over the three stages. The kit's model cards set no flicker parameters, so
  the flicker part comes from BSIM-CMG's default coefficients and is flagged in the bench
  (``dco_flicker_modelled = 0``). The DCO noise reaches the output through the error transfer, and its
  aliases, which the TDC samples back into the loop, through the low-pass transfer.
- TDC quantisation at the fitted code table of the corner (fine step and code widths; τc in fallback),
  white at the reference rate.
- TDC and receiver noise, each from .noise of its stages at their switching points divided by the slew
  there. The arbiters, the amplifier and the fine line are not in the TDC figure.
- The dither, a first-order sigma-delta of one code a fb_clk cycle, at the fitted fine LSB.
- The reference, assumed at a floor of -150 dBc/Hz at 250 MHz as in the budgets of "gruen-tile ADPLL
  architecture", section "Budgets".
- The limit cycle of the noiseless model in lock over 8,192 cycles in each mode. It is deterministic
  and is printed apart (``limit_cycle_ps``). The total adds it to the random part in quadrature, which
  counts part of the quantisation and dither twice.

The loop uses α = 1/8, β = 1/256 and d = 1 with the gain taken as exactly normalised. Supply noise and
the noise of the divider, the output buffer and the bank switches are not included. The DCO estimate
corresponds to a ring figure of merit near -164 dBc/Hz, about the thermal limit of a ring oscillator,
because the ring's 240-fin devices spend 1.5 mW at tt. A DCO 10 dB noisier would still give about 2.1
ps.

``spur_dbc`` is the largest line of the model's limit cycle between 1 MHz and f_ref/2. The model holds
the word for whole reference periods and has no supply coupling, so it has no line at f_ref itself, and
this figure is a limit-cycle spur, not the reference spur of a drawn layout.

Figures from the model bench in the sign-off run of commit bd9be53 (estimates; sources from transistor
runs that the bench made at that corner, carried through the model; generated by
``benches/datasheet_figures.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DCO phase noise at 1 MHz, free running, dBc/Hz
     - -92.4
     - -89.8
     - -94.2
   * - DCO impulse sensitivity, rms
     - 1.34
     - 1.42
     - 1.33
   * - Jitter from the DCO, ps
     - 0.634
     - 0.876
     - 0.507
   * - Jitter from the dither, ps
     - 0.46
     - 0.706
     - 0.299
   * - Jitter from TDC quantisation, ps
     - 0.146
     - 0.283
     - 0.149
   * - Jitter from TDC noise, ps
     - 0.046
     - 0.086
     - 0.033
   * - Jitter from receiver noise, ps
     - 0.038
     - 0.062
     - 0.031
   * - Jitter from the reference, ps
     - 0.093
     - 0.093
     - 0.093
   * - Random jitter, all sources, ps
     - 0.805
     - 1.17
     - 0.616
   * - Limit cycle of the noiseless model, ps
     - 0.559
     - 0.659
     - 0.297
   * - Jitter, amplifier mode (estimate), ps
     - 0.98
     - 1.34
     - 0.684
   * - Fallback: jitter from TDC quantisation, ps
     - 0.746
     - 1.04
     - 0.573
   * - Fallback: limit cycle, ps
     - 1.1
     - 0.642
     - 0.317
   * - Jitter, fallback mode (estimate), ps
     - 1.54
     - 1.67
     - 0.887
   * - Largest limit-cycle line, amplifier mode, dBc
     - -42.4
     - -39
     - -46.3
   * - Offset of that line, MHz
     - 10.1
     - 58.8
     - 50.4
   * - CPU of the noise source runs, s
     - 125
     - 197
     - 211

``doc/plots/phase_noise_tt.png`` shows the output phase noise by source at tt (model bench at tt in the sign-off run of commit bd9be53, an estimate).

.. image:: plots/phase_noise_tt.png

Wire-load margins
-----------------

.. include:: margins.rst
   :start-line: 3

Crossings
---------

The refrx, dco and tdc benches ran once (``make crossings``, outside CI, on a copy of commit 20e00c5,
whose circuits are those of the sign-off run) at four crossings of the specification's ranges. The
figures come from the schematic on transistors, pre-layout, and the whole table with every row is in
``doc/crossings.rst``, generated by ``benches/crossings_table.py``.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 0.665 V, 0 °C
     - ss, 100 °C, R and C x0.85
     - ff, 0.665 V, 100 °C
     - ff, 0.735 V, 0 °C, R and C x1.15
   * - DCO lowest frequency, GHz (at most 4.0)
     - 1.693
     - 2.02
     - 3.001
     - 2.819
   * - DCO highest frequency, GHz (at least 6.0)
     - 7.512
     - 7.591
     - 9.908
     - 10.78
   * - Fine LSB at 5 GHz, MHz
     - 3.54
     - 2.85
     - 1.89
     - 2.13
   * - Receiver delay, ps (at most 40)
     - 32.7
     - 31.1
     - 23.3
     - 21.6
   * - Receiver edge, ps (at most 15)
     - 12.0
     - 11.3
     - 7.4
     - 6.9
   * - Fine step, ps (at most 2.0)
     - 1.387
     - 1.446
     - 1.052
     - 0.898
   * - Amplifier gain error, % (at most 8)
     - 69.0 (missed)
     - 45.6 (missed)
     - 74.8 (missed)
     - 3188 (missed)
   * - Missing codes (0)
     - 1 (missed)
     - 2 (missed)
     - 2 (missed)
     - 7 (missed)
   * - Widest code, steps (at most 2)
     - 2.061 (missed)
     - 2.000
     - 1.5
     - 4.0 (missed)
   * - Monotonic (1)
     - 1
     - 1
     - 1
     - 0 (missed)

Every DCO, divider, receiver and fine-step row is met at the crossings, and the divider miscounts
nothing. At the first three crossings the TDC misses the rows that are pending at the CI corners, by
similar amounts and from the same causes. With fast devices and R and C at 1.15 the time amplifier
breaks down. Its amplified gap stops at about 34 ps, near one fast-ring period, once the residue passes
about 4 ps, and beyond that it reads -101 to -201 ps, so fine codes 5 to 7 never occur and the transfer
falls back. A half-step rerun of one such point moved the gap by 226 ps, so the amplifier's capture
races a ring edge there. That case is listed as ``crossing_tdc_ff_rc_high`` in ``signoff/pending``.

Loop on transistors
-------------------

The settling run has the receiver and the whole TDC on transistors, the logic in Icarus and the DCO and
divider as a behavioural model fitted at that corner. It starts with the DCO 2.5 MHz plus half an LSB
fast and the fb edge two coarse steps late, and is judged over 45 reference cycles. The ten-cycle run
has every block on transistors, starts in lock and delays the reference by 2 τc at cycle 1.

Figures from the loop bench in the sign-off run of commit bd9be53 (transistors, with the fitted DCO and
divider in the settling run; generated by ``benches/datasheet_figures.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band for 5.0 GHz (DCO fit)
     - 87
     - 113
     - 50
   * - Fine LSB (DCO fit), MHz
     - 2.46
     - 3.78
     - 1.58
   * - Coarse buffer delay τc, ps
     - 8.86
     - 12.3
     - 6.81
   * - TDC step from the code-against-delay fit, ps
     - 1.06
     - 1.49
     - 0.832
   * - Loop gain G_b
     - 0.537
     - 0.493
     - 0.657
   * - Settling run locked (1 yes)
     - 1
     - 1
     - 1
   * - Settling run slips
     - 0
     - 0
     - 0
   * - Last cycle outside the ±6 window
     - 18
     - 19
     - 21
   * - Peak-to-peak D over the last 10 cycles, steps
     - 3
     - 1
     - 2
   * - Ten-cycle run: miscounted cycles
     - 0
     - 0
     - 0
   * - Ten-cycle run: word moves with the right sign (1 yes)
     - 1
     - 1
     - 1
   * - Ten-cycle run: gap closed by cycle 6 (1 yes)
     - 1
     - 1
     - 1
   * - Analog power at 5.0 GHz (ten-cycle run, no logic), mW
     - 1.76
     - 1.22
     - 2.5
   * - Settling run: phase error on the step edge, ps
     - 17.8
     - 25.1
     - 14.2
   * - Model against the settling run, % of the step
     - 16.9
     - 26.3
     - 15.6

``doc/plots/lock_tt.png`` shows the tt settling and ten-cycle runs of the same sign-off run.

.. image:: plots/lock_tt.png

CPU time
--------

Each bench prints its ngspice and model CPU seconds as ``cpu_s``. From the sign-off run of commit
bd9be53 (generated by ``benches/datasheet_figures.py``; the planted-fault reruns are not included):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - ff_cold_wire_ff_0.3
     - ss_hot_wire_ff_0.3
   * - dco
     - 286
     - 258
     - 291
     - 294
     - 251
   * - tdc
     - 2530
     - 2240
     - 2786
     - 
     - 2244
   * - refrx
     - 11.3
     - 8.4
     - 7.9
     - 
     - 
   * - model
     - 1114
     - 1377
     - 1459
     - 
     - 
   * - loop
     - 4356
     - 3509
     - 4986
     - 
     - 
   * - logic
     - 85.2
     - 
     - 
     - 
     - 

The benches print 28,092 CPU seconds in all, and the planted-fault reruns about 4,000 more (the model
bench at three corners for dco_band6_load, 3,985), against an aim of 12,000. In that run the spec checks
took 4,379 s and the faults 2,410 s of wall time on 8 cores. The whole TDC costs about 36 CPU seconds a
conversion (about 900 devices against the plan's 600), and the tdc, model and loop benches each convert
it many times at every corner: the tdc bench about 45 conversions and the amplifier's eight seeds, the
model bench about 19, and the loop bench 7 for its fit and 46 in the settling run, besides the
ten-cycle run with every block on transistors. The noise sources add 125 to 211 CPU seconds to the
model bench and run beside its Verilator runs.
