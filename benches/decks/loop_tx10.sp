* loop ten-cycle run, every block on transistors
.include %HEADER%
.include %NETLIST%
.include %CORE%
* the dynamic nodes of the divider and arbiters float at DC, so the shunt lets the operating point converge
* At chgtol 1e-16 the ff_cold run stopped with "timestep too small" 68 ps after the delayed
* reference edge; 1e-17 passes it
.options method=trap rshunt=1e9 chgtol=%CHGTOL%

* SOURCES
%SOURCES%

* WHOLE LOOP
Xcore vdd 0 ref_in rst_n clk_out pll_core
Cload clk_out 0 %LOAD%

%STARTUP%
.save v(xcore.ref_clk) v(xcore.fb_clk) v(xcore.ck) i(vsupply) %METERS%
.tran 1p %STOP% 0 %STEP% uic

.control
set wr_singlescale
set wr_vecnames
* The logic's bridges make ngspice cut trtol to 1 for every device, which the TDC and ring do not need.
set xtrtol=7
run
wrdata tx10_wave.txt v(xcore.ref_clk) v(xcore.fb_clk) v(xcore.ck) i(vsupply) %METERS%
.endc
.end
