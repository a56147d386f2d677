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

LOOP_TABLE
