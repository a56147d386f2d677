* one stage of a signal path with its input held, swept or at its switching level
.include %HEADER%
.include %NETLIST%

* SUPPLY
* Vac is only the input that .noise asks for; every figure read is output noise.
Vdd vdd 0 {vdd}
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k
Vsweep sweep 0 dc %LEVEL%

* BLOCK
%BLOCK%

.control
set wr_singlescale
set wr_vecnames
%CONTROL%
.endc
.end
