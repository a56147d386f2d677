* refrx edges with its real loads, for the slew of each stage
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vsource ref_source 0 PWL(%REFERENCE%)
Rsource ref_source ref_in %SOURCE_OHM%

* RECEIVER AND LOADS
Xrx vdd 0 ref_in ref_clk refrx
Xstart vdd 0 ref_clk start_mid start_out coarse_line_buf
Xnext vdd 0 start_out next_mid next_out coarse_line_buf
Clogic ref_clk 0 {%LOGIC_FF%*cscale*1e-15}

* RUN
.ic v(xrx.x)={0.12*vdd}
.tran %STEP% %STOP% 0 %STEP% uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ref_source) %NODES%
.endc
.end
