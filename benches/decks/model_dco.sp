* dco held at one band and fine code from its DC point, with its outbuf and divider loads
.include %HEADER%
.temp %TEMPERATURE%
.include %NETLIST%
.options method=trap rshunt=1e9

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
%CONTROLS%

* DCO AND ITS LOADS
Xdco vdd 0 %BAND_PORTS% %FINE_PORTS% ck dco
Xoutbuf vdd 0 ck clk_out outbuf
Xdivider vdd 0 ck div_m2 div_m1 div_m0 fb_clk divider
Ctile clk_out 0 {50e-15*cscale}
Cfb fb_clk 0 {2e-15*cscale}

* START-UP AND RUN
%STARTUP%
.tran %STEP% %STOP% 0 %STEP%

.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ck) v(fb_clk) v(xdivider.mod2)
.endc
.end
