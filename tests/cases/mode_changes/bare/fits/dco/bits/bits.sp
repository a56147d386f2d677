* dco with its outbuf and divider loads
Xdco vdd 0 band6 band5 band4 band3 band2 band1 band0 fine0 ck dco
Xoutbuf vdd 0 ck clk_out outbuf
Xdivider vdd 0 ck div_m2 div_m1 div_m0 fb_clk divider
Cfb fb_clk 0 {2e-15*cscale}
.end
