.subckt pll_logic vdd vss ref_clk fb_clk rst_n
+ therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0
+ therm_f9 therm_f8 therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0
+ band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55
+ fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27
+ fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13
+ fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_m2 div_m1
+ div_m0 ta_en

* The logic runs in Icarus through d_cosim; the bridges stand for its input and output pins.
* One threshold at vdd/2: a band between two thresholds reads as unknown, and the
* 1-x-0 steps of a slow edge clocked the filter twice.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
* d_cosim holds its outputs back by its delay parameter, 1 ns unless set, which would put every
* word on the banks 1 ns after the fb_clk edge that registers it. 10 ps is short against the half
* period the crossing has; at 1 ps the ff_cold settling run stopped on a time step too small where
* the bank moved on the fb_clk edge.
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10e-12
Ain
+ [ref_clk fb_clk rst_n therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0
+ therm_f9 therm_f8 therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0]
+ [ref_d fb_d rst_d therm_c7_d therm_c6_d therm_c5_d therm_c4_d therm_c3_d therm_c2_d therm_c1_d
+ therm_c0_d therm_f9_d therm_f8_d therm_f7_d therm_f6_d therm_f5_d therm_f4_d therm_f3_d therm_f2_d
+ therm_f1_d therm_f0_d]
+ logic_in
Actrl
+ [ref_d fb_d rst_d therm_c7_d therm_c6_d therm_c5_d therm_c4_d therm_c3_d therm_c2_d therm_c1_d
+ therm_c0_d therm_f9_d therm_f8_d therm_f7_d therm_f6_d therm_f5_d therm_f4_d therm_f3_d therm_f2_d
+ therm_f1_d therm_f0_d]
+ [band6_d band5_d band4_d band3_d band2_d band1_d band0_d fine62_d fine61_d fine60_d fine59_d
+ fine58_d fine57_d fine56_d fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d fine49_d fine48_d
+ fine47_d fine46_d fine45_d fine44_d fine43_d fine42_d fine41_d fine40_d fine39_d fine38_d fine37_d
+ fine36_d fine35_d fine34_d fine33_d fine32_d fine31_d fine30_d fine29_d fine28_d fine27_d fine26_d
+ fine25_d fine24_d fine23_d fine22_d fine21_d fine20_d fine19_d fine18_d fine17_d fine16_d fine15_d
+ fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d div_m2_d div_m1_d div_m0_d ta_en_d] logic
Aout
+ [band6_d band5_d band4_d band3_d band2_d band1_d band0_d fine62_d fine61_d fine60_d fine59_d
+ fine58_d fine57_d fine56_d fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d fine49_d fine48_d
+ fine47_d fine46_d fine45_d fine44_d fine43_d fine42_d fine41_d fine40_d fine39_d fine38_d fine37_d
+ fine36_d fine35_d fine34_d fine33_d fine32_d fine31_d fine30_d fine29_d fine28_d fine27_d fine26_d
+ fine25_d fine24_d fine23_d fine22_d fine21_d fine20_d fine19_d fine18_d fine17_d fine16_d fine15_d
+ fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d div_m2_d div_m1_d div_m0_d ta_en_d]
+ [band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56
+ fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42
+ fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28
+ fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14
+ fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_m2
+ div_m1 div_m0 ta_en] logic_out
.ends pll_logic

.subckt pll_phase vdd vss ref_in rst_n fb_clk ref_clk
+ band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55
+ fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27
+ fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13
+ fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_m2 div_m1
+ div_m0

* PHASE DETECTOR
Xrefrx vdd vss ref_in ref_clk refrx
Xcoarse
+ vdd vss ref_clk fb_clk therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0
+ res_a res_b coarse_line
Xamp vdd vss ta_en res_a res_b amp_a amp_b time_amp
Xfine
+ vdd vss amp_a amp_b
+ therm_f9 therm_f8 therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0
+ fine_line

* LOGIC
Xlogic vdd vss ref_clk fb_clk rst_n
+ therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0
+ therm_f9 therm_f8 therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0
+ band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55
+ fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27
+ fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13
+ fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_m2 div_m1
+ div_m0 ta_en
+ pll_logic
.ends pll_phase

.subckt pll_core vdd vss ref_in rst_n clk_out
* PHASE DETECTOR AND LOGIC
Xphase vdd vss ref_in rst_n fb_clk ref_clk
+ band6 band5 band4 band3 band2 band1 band0 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55
+ fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27
+ fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13
+ fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_m2 div_m1
+ div_m0
+ pll_phase

* OSCILLATOR, DIVIDER, OUTPUT
Xdco vdd vss band6 band5 band4 band3 band2 band1 band0
+ fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49
+ fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35
+ fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21
+ fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ck dco
Xdivider vdd vss ck div_m2 div_m1 div_m0 fb_clk divider
Xoutbuf vdd vss ck clk_out outbuf
.ends pll_core
