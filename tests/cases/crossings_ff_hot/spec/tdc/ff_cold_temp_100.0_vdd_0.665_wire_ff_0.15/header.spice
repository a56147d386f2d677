* ff_cold temp=100.0 vdd=0.665 wire_ff=0.15
.include asap7/models/ngspice/7nm_FF.pm
.option seed=1 
.temp 100.0
.param vdd=0.665
.param rscale=0.85
.param cscale=0.85
.param wire_ff=0.15
