* a short coarse line for the TDC noise copy tests
.subckt coarse_line_buf vdd vss in mid out
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3
Nn1 mid in vss vss nmos_rvt l=20n nfin=3
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends coarse_line_buf
.subckt coarse_line_arb vdd vss tap clk clk_n held open
Nap1 pass_n tap vdd vdd pmos_rvt l=20n nfin=1
Nan2 pass_m tap vss vss nmos_rvt l=20n nfin=2
Nbp1 stop_n clk vdd vdd pmos_rvt l=20n nfin=1
Nlp2 held clk_n held_p vdd pmos_rvt l=20n nfin=2
.ends coarse_line_arb
.subckt coarse_line vdd vss start stop res_a
Xb0 vdd vss start m0 t0 coarse_line_buf
Nsi1 sx1 stop vdd vdd pmos_rvt l=20n nfin=3
Nsi2 sx1 stop vss vss nmos_rvt l=20n nfin=3
Nsi3 sx2 sx1 vdd vdd pmos_rvt l=20n nfin=8
Nsi4 sx2 sx1 vss vss nmos_rvt l=20n nfin=8
Nsi5 sm sx2 vdd vdd pmos_rvt l=20n nfin=12
Nsi6 sm sx2 vss vss nmos_rvt l=20n nfin=12
Nsi7 sclk sm vdd vdd pmos_rvt l=20n nfin=16
Nsi8 sclk sm vss vss nmos_rvt l=20n nfin=16
Cw_sclk sclk vss {wire_ff*cscale*1e-15}
Xb1 vdd vss t0 m1 t1 coarse_line_buf
Xb2 vdd vss t1 m2 t2 coarse_line_buf
Xb3 vdd vss t2 m3 t3 coarse_line_buf
Xa1 vdd vss t1 sclk sm held1 open1 coarse_line_arb
Xs1 vdd vss sclk sm1 s1 coarse_line_buf
.ends coarse_line
