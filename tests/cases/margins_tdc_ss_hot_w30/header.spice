* ss_hot wire_ff=0.3
.include PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 100
.param vdd=0.665
.param wire_ff=0.3
