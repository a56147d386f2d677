* divider ratio steps with the dco at its highest code
.include %HEADER%
.include %NETLIST%
.options method=trap rshunt=1e9

* SUPPLIES AND CODE
Vdco vdd_dco 0 {vdd}
Vload vdd 0 {vdd}
%CONTROLS%

* DCO AND ITS LOADS
Xdco vdd_dco 0 %BAND_PORTS% %FINE_PORTS% ck dco
Xoutbuf vdd 0 ck clk_out outbuf
Xdivider vdd 0 ck div_m2 div_m1 div_m0 fb_clk divider
Ctile clk_out 0 {50e-15*cscale}
Cfb fb_clk 0 {2e-15*cscale}

* RATIO SEQUENCE
* Two state machines clocked by fb_clk stand in for the logic's div_m register. One launches its
* steps just after fb_clk, the other at the latest time allowed, and their outputs are combined by
* exclusive-or, so each step comes from one machine alone.
.model fb_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model ratio_drive dac_bridge out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12
.model early_steps d_state clk_delay=%EARLY_S% reset_delay=1e-12 state_file="early_steps.txt" reset_state=0
.model late_steps d_state clk_delay=%LATE_S% reset_delay=1e-12 state_file="late_steps.txt" reset_state=0
.model merge d_xor rise_delay=1e-12 fall_delay=1e-12
Asense [fb_clk 0] [fb_d idle_d] fb_sense
Aearly [idle_d] fb_d idle_d [early2 early1 early0] early_steps
Alate [idle_d] fb_d idle_d [late2 late1 late0] late_steps
Amerge2 [early2 late2] step2 merge
Amerge1 [early1 late1] step1 merge
Amerge0 [early0 late0] step0 merge
Adrive [step2 step1 step0] [div_m2 div_m1 div_m0] ratio_drive

* START-UP AND RUN
%STARTUP%
.tran %STEP% %STOP% 0 %STEP%

.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ck) v(fb_clk) v(div_m2) v(xdivider.mod2)
.endc
.end
