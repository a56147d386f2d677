* one ring stage of a dco, a band switch and a cap, for the stage extraction tests
.subckt dco vdd vss band0 ck
Nphead1_a phead_a vss vdd vdd pmos_slvt l=20n nfin=240  $ header
Npring1_a ring_a ring_c phead_a vdd pmos_slvt l=20n nfin=240  $ pull-up
Nnring1_a ring_a ring_c nfoot_a vss nmos_slvt l=20n nfin=240  $ pull-down
Nnfoot1_a nfoot_a vdd vss vss nmos_slvt l=20n nfin=240  $ footer
Npring1_b ring_b ring_a vdd vdd pmos_slvt l=20n nfin=240  $ next stage
Nnring1_b ring_b ring_a vss vss nmos_slvt l=20n nfin=240  $ next stage
Cband0_a ring_a tap_band0_a {6e-15*cscale}  $ band cap
Nband0_a tap_band0_a band0 vdd vdd pmos_slvt l=20n nfin=30  $ band switch
Cw_phead_a phead_a vss {wire_ff*cscale*1e-15}  $ wire
Cw_nfoot_a nfoot_a vss {wire_ff*cscale*1e-15}  $ wire
Cw_ring_a ring_a vss {wire_ff*cscale*1e-15}  $ wire
.ends dco
