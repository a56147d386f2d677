* coarse line start and stop edges, for the slew of each stage
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18

* SUPPLY AND EDGES
* A supply ramp replaces the operating point, which the arbiters leave undefined.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vstart start_source 0 pwl(0 0 %START% 0 %START_END% {vdd})
Rstart start_source start %SOURCE_OHM%
Vstop stop_source 0 pwl(0 0 %STOP_EDGE% 0 %STOP_END% {vdd})
Rstop stop_source stop %SOURCE_OHM%

* LINE
Xcl vdd 0 start stop c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b coarse_line
%LOADS%

.tran %STEP% %STOP% 0 %STEP% uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% %NODES%
.endc
.end
