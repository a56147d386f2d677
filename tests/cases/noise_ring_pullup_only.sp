* a ring stage with no pull-down, which the stage extraction must refuse
.subckt dco vdd vss ck
Npring1_a ring_a ring_c vdd vdd pmos_slvt l=20n nfin=240
.ends dco
