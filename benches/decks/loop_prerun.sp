* loop ten-cycle run, fb timing without the TDC
.include %HEADER%
.include %NETLIST%
.include %CORE%
* the dynamic nodes of the divider float at DC, so the shunt lets the operating point converge
.options method=trap rshunt=1e9 chgtol=%CHGTOL%

* SOURCES
%SOURCES%

* RECEIVER, LOGIC WITH THE TDC READING LOCK, OSCILLATOR
Xrefrx vdd 0 ref_in ref_clk refrx
Xlogic vdd 0 ref_clk fb_clk rst_n 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd vdd %CONTROL% ta_en pll_logic
Xdco vdd 0 %BAND% %FINE% ck dco
Xdivider vdd 0 ck %DIV_M% fb_clk divider
Xoutbuf vdd 0 ck clk_out outbuf
Cload clk_out 0 %LOAD%

%STARTUP%
.save v(ref_clk) v(fb_clk) v(ck)
.tran 1p %STOP% 0 %STEP% uic

.control
set wr_singlescale
set wr_vecnames
* The logic's bridges make ngspice cut trtol to 1 for every device, which the TDC and ring do not need.
set xtrtol=7
run
wrdata prerun_wave.txt v(ref_clk) v(fb_clk) v(ck)
.endc
.end
