* coarse buffer delay, for the amplifier's residue range
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18
Vdd vdd 0 pwl(0 0 100p {vdd})
Vstart start_source 0 pwl(0 0 300p 0 320p {vdd})
Rstart start_source start 200
Vstop stop_source 0 pwl(0 0 1.3n 0 1.32n {vdd})
Rstop stop_source stop 200
Xcl vdd 0 start stop c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b coarse_line
Cra res_a 0 {0.5*cscale*1e-15}
Crb res_b 0 {0.5*cscale*1e-15}
.tran 1p 0.7n 0 %STEP% uic
.meas tran t_first when v(xcl.t1)={vdd/2} rise=1 td=0.25n
.meas tran t_last when v(xcl.t9)={vdd/2} rise=1 td=0.25n
.meas tran tau_c param='(t_last-t_first)/8'
.end
