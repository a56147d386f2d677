* ss_hot temp=0.0 wire_ff=0.15
.include asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 0.0
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param wire_ff=0.15
