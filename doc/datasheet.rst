gruen-tile ADPLL datasheet
==========================

gruen-tile multiplies a 250 MHz reference by N = 16 to 24 (4.0 to 6.0 GHz) for one tile of an
accelerator. It runs from 0.7 V ±5% over 0 to 100 °C on the ASAP7 kit. This release is a first cut:
every analog block exists as transistors and the loop closes at the typical corner, while calibration,
lock detection and ratio stepping are still to come. Every figure below names its run and says whether
it comes from transistors (pre-layout schematic) or from the model.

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
   * - ``clk_out``
     - out
     - tile clock into a 50 fF load

The presets that the register block will hold (band, fine word, loop gain G_b, div_m, mode) are read by
the co-simulation wrapper from ``pll_preset.txt`` in this release.

Operation
---------

After reset the DCO runs at the preset band and fine code. On the first falling edge of ref_clk the
loop filter loads the preset word and its integrator, and the fb_clk domain takes over the DCO controls
two fb_clk edges later. The filter then runs 24 reference cycles with α = 1/4 and β = 1/64 and goes on
with α = 1/8 and β = 1/256. The TDC error D is taken on the falling edge of ref_clk and reaches the DCO
on the next rising edge of fb_clk (loop delay d = 1). The fractional six bits of the word are dithered
by a first-order sigma-delta modulator at the fb_clk rate.

Loop bench
----------

The figures below come from the loop bench of the last whole sign-off run (``signoff run
signoff/pll.toml``, all three corners) on transistors. The settling run has refrx and the whole TDC on
transistors, the logic in Icarus and the DCO and divider as a behavioural model fitted at that corner.
The ten-cycle run has every block on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band for 5.0 GHz (DCO fit)
     - 89
     - 115
     - 44
   * - Fine LSB (DCO fit), MHz
     - 2.77
     - 4.92
     - 1.57
   * - Divider delay ck to fb_clk, ps
     - 41.9
     - 59.6
     - 31.6
   * - Coarse buffer delay τc, ps
     - 10.5
     - 15.1
     - 7.8
   * - TDC step from the code-against-delay fit, ps
     - 1.28
     - 2.35
     - 0.96
   * - Loop gain G_b
     - 0.579
     - 0.597
     - 0.767
   * - Settling run locked, no slip
     - yes
     - yes
     - yes
   * - Last cycle outside the ±6 window (settling run)
     - 21
     - 49
     - 34
   * - Ten-cycle run: miscounted cycles, sign, gap closed
     - 0, right, yes
     - 0, right, yes
     - 0, right, yes
   * - Analog power at 5.0 GHz (ten-cycle run, no logic), mW
     - 0.40
     - 0.32
     - 0.52
   * - CPU: fits, settling run, ten-cycle run, s
     - 261, 845, 726
     - 299, 774, 679
     - 301, 978, 741

The settling run starts with the DCO 2.5 MHz plus half an LSB fast and the fb edge two coarse steps
late, and is judged over 60 reference cycles. In the plot below (tt) the TDC error comes to about -4
fine steps after the gear change, because the tracking integrator removes the last of the frequency
error slowly. That is inside the ±6 step window.

.. image:: plots/lock_tt.png

The plot is made by ``benches/plot_loop.py`` from the tt folder of that run.

The power row is open: the analog blocks draw 0.40 mW at tt, but the logic has not been synthesised,
so its power cannot be added yet.
