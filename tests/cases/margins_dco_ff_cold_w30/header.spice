* ff_cold wire_ff=0.3
.include PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp 0
.param vdd=0.735
.param wire_ff=0.3
