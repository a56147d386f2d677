.subckt refrx vdd vss ref_in ref_clk
Cc ref_in x {20*cscale*1e-15}  $ 20 fF: large against the gate load, so x follows the reference edge
Cx x vss {3*cscale*1e-15}  $ 3 fF: divides the coupled swing so that x stays inside the rails at ff_cold
Rf x y {1e6*rscale}  $ 1 Mohm: Rf(Cc + Cx) is 4 to 8 reference periods, so x stays centred on the trip point
Np1 y x vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: self-biased gain stage, trip point near vdd/2
Nn1 y x vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Np2 z y vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: restores full swing after the first stage's slow edge
Nn2 z y vss vss nmos_rvt l=20n nfin=8  $ 8 fins: trip point below the first stage's, so z rests low and not at mid-rail
Np3 w z vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: taper toward the output stage
Nn3 w z vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Np4 ref_clk w vdd vdd pmos_rvt l=20n nfin=10  $ 10 fins: coarse start buffer and logic pin with an edge under 15 ps at ss_hot
Nn4 ref_clk w vss vss nmos_rvt l=20n nfin=10  $ 10 fins: matched to the p device
Cw_x x vss {wire_ff*cscale*1e-15}
Cw_y y vss {wire_ff*cscale*1e-15}
Cw_z z vss {wire_ff*cscale*1e-15}
Cw_w w vss {wire_ff*cscale*1e-15}
Cw_ref_clk ref_clk vss {wire_ff*cscale*1e-15}
.ends refrx
