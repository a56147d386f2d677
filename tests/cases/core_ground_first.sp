.subckt pll_phase vdd vss ref_in ref_clk fb_clk
Xrefrx vdd vss ref_in ref_clk refrx
Xcoarse vdd vss ref_clk fb_clk res_a res_b coarse_line
Xamp vss vdd res_a res_b amp_a amp_b time_amp
Xfine vdd vss amp_a amp_b fine_line
.ends pll_phase

.subckt pll_core vdd vss ref_in clk_out
Xphase vdd vss ref_in ref_clk fb_clk pll_phase
Xdco vdd vss ck dco
Xdivider vdd vss ck fb_clk divider
Xoutbuf vdd vss ck clk_out outbuf
.ends pll_core
