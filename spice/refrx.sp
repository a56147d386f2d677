.subckt refrx vdd vss ref_in ref_clk
Cc ref_in x {20*cscale*1e-15}  $ 20 fF: passes the edge with under 10% loss against the receiver's gate load
Rf x y {200e3*rscale}  $ 200 kohm: holds x at the trip point with a 4 ns time constant, slow against the 4 ns period
Np1 y x vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: self-biased gain stage, small load on the coupling cap
Nn1 y x vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched so the trip point sits near vdd/2
Np2 z y vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: restores full swing after the slow first edge
Nn2 z y vss vss nmos_rvt l=20n nfin=6  $ 6 fins: trip point well below the first stage's, so z rests low and not at mid-rail
Np3 w z vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: taper toward the output stage
Nn3 w z vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Np4 ref_clk w vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: drives the coarse start buffer and the logic with an edge under 15 ps
Nn4 ref_clk w vss vss nmos_rvt l=20n nfin=6  $ 6 fins: matched to the p device
Cw_x x vss {wire_ff*cscale*1e-15}
Cw_y y vss {wire_ff*cscale*1e-15}
Cw_z z vss {wire_ff*cscale*1e-15}
Cw_w w vss {wire_ff*cscale*1e-15}
Cw_ref_clk ref_clk vss {wire_ff*cscale*1e-15}
.ends refrx
