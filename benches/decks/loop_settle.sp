* loop settling run
.include %HEADER%
.include %NETLIST%
.include %CORE%
* the dynamic nodes of the divider and arbiters float at DC, so the shunt lets the operating point converge
.options method=trap rshunt=1e9 chgtol=1e-18

* SOURCES
%SOURCES%

* PHASE DETECTOR, LOGIC AND FITTED OSCILLATOR
Xphase vdd 0 ref_in rst_n fb_clk ref_clk %CONTROL% pll_phase
Xfit vdd 0 %CONTROL% fb_clk fitted_dco_divider
%FITTED%

* The whole TDC has no reliable operating point at ff_cold, so the run starts from a supply ramp
* with the receiver's coupling node at its trip point.
.ic v(xfit.phase)=0 v(xphase.xrefrx.x)=%RECEIVER_START%
.save v(ref_clk) v(fb_clk)
.tran 1p %STOP% 0 %STEP% uic

.control
set wr_singlescale
set wr_vecnames
* The logic's bridges make ngspice cut trtol to 1 for every device, which the TDC and ring do not need.
set xtrtol=7
run
wrdata settle_wave.txt v(ref_clk) v(fb_clk)
.endc
.end
