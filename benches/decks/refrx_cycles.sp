* refrx over reference cycles with its real loads
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18

* SUPPLY AND REFERENCE
* The reference is a square wave with finite edges behind the distribution's source resistance.
Vdd vdd 0 {vdd}
Vsource ref_source 0 PWL(%REFERENCE%)
Rsource ref_source ref_in %SOURCE_OHM%

* RECEIVER AND LOADS
* ref_clk drives the coarse line's start buffer, which drives the next buffer, and the logic's pin.
Xrefrx vdd 0 ref_in ref_clk refrx
Xstart vdd 0 ref_clk start_mid start_out coarse_line_buf
Xnext vdd 0 start_out next_mid next_out coarse_line_buf
Clogic ref_clk 0 {%LOGIC_FF%*cscale*1e-15}

* RUN
* The reference starts low, so x starts near the level the running receiver gives it ahead of a
* rising edge. From vdd/2 it would take several time constants to settle.
.ic v(xrefrx.x)={0.12*vdd}
.tran %STEP% %STOP% 0 %STEP% uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ref_source) v(xrefrx.x) v(ref_clk)
.endc
.end
