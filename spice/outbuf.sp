.subckt outbuf vdd vss ck clk_out

* TAPERED CHAIN
Np1 buf1 ck vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: fanout of about 3 on the DCO clock buffer
Nn1 buf1 ck vss vss nmos_rvt l=20n nfin=5  $ 5 fins: pull-down a little stronger per fin than pull-up
Np2 buf2 buf1 vdd vdd pmos_rvt l=20n nfin=20  $ taper of about 3.3
Nn2 buf2 buf1 vss vss nmos_rvt l=20n nfin=16  $ taper of about 3.3
Np3 buf3 buf2 vdd vdd pmos_rvt l=20n nfin=64  $ taper of about 3.2
Nn3 buf3 buf2 vss vss nmos_rvt l=20n nfin=52  $ taper of about 3.2
Np4 clk_out buf3 vdd vdd pmos_rvt l=20n nfin=200  $ 200 fins: 15 ps edge into 50 fF at ss_hot, 20 ps allowed
Nn4 clk_out buf3 vss vss nmos_rvt l=20n nfin=160  $ 160 fins: matches the pull-up edge for 50% duty

* WIRES
Cw_buf1 buf1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_buf2 buf2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_buf3 buf3 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_clk_out clk_out vss {wire_ff*cscale*1e-15}  $ local wire estimate
.ends outbuf
