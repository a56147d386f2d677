* dco with outbuf and divider loads, charge kicks into one ring node
.include %HEADER%
.include %NETLIST%
.options method=trap rshunt=1e9 chgtol=1e-18

* SUPPLIES AND CONTROLS
* The ring has its own supply, so its charge per cycle is read apart from its loads.
Vdco vdd_dco 0 {vdd}
Vload vdd 0 {vdd}
%CONTROLS%

* DCO AND ITS LOADS
Xdco vdd_dco 0 %BAND_PORTS% %FINE_PORTS% ck dco
Xoutbuf vdd 0 ck clk_out outbuf
Xdivider vdd 0 ck div_m2 div_m1 div_m0 fb_clk divider
Ctile clk_out 0 {50e-15*cscale}
Cfb fb_clk 0 {2e-15*cscale}

* KICKS
* Short current pulses into the ring node, as the stimulus of the measurement only.
Ikick 0 xdco.%NODE% PWL(%KICKS%)

* START-UP AND RUN
%STARTUP%
.tran %STEP% %STOP% 0 %STEP%

.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(xdco.ring_a) v(xdco.ring_b) v(xdco.ring_c) i(vdco)
.endc
.end
