* dco with its outbuf and divider loads
.include %HEADER%
.include %NETLIST%
.options method=trap rshunt=1e9

* SUPPLIES AND CONTROLS
* The ring has its own supply so that its power is read apart from its loads.
Vdco vdd_dco 0 {vdd}
Vload vdd 0 {vdd}
%CONTROLS%

* DCO AND ITS LOADS
Xdco vdd_dco 0 %BAND_PORTS% %FINE_PORTS% ck dco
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
wrdata %DATA% v(ck) v(fb_clk) v(clk_out) i(vdco)
.endc
.end
