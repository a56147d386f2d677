* coarse buffer delay and the delays from the pins to the first comparison
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18
Vdd vdd 0 pwl(0 0 100p {vdd})
Vstart start_source 0 pwl(0 0 300p 0 320p {vdd})
Rstart start_source start 200
Vstop stop_source 0 pwl(0 0 1.3n 0 1.32n {vdd})
Rstop stop_source stop 200
Xcl vdd 0 start stop c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b coarse_line
Cstart start 0 1f
Cstop stop 0 1f
Cra res_a 0 {0.8*cscale*1e-15}
Crb res_b 0 {0.8*cscale*1e-15}
Cc7 c7 0 1f
Cc6 c6 0 1f
Cc5 c5 0 1f
Cc4 c4 0 1f
Cc3 c3 0 1f
Cc2 c2 0 1f
Cc1 c1 0 1f
Cc0 c0 0 1f
.tran 1p 1.5n 0 %STEP% uic
.meas tran t_start when v(start)={vdd/2} rise=1 td=0.25n
.meas tran t_first when v(xcl.t1)={vdd/2} rise=1 td=0.25n
.meas tran t_last when v(xcl.t9)={vdd/2} rise=1 td=0.25n
.meas tran t_stop when v(stop)={vdd/2} rise=1 td=1.25n
.meas tran t_clock when v(xcl.sclk)={vdd/2} rise=1 td=1.25n
.meas tran tau_c param='(t_last-t_first)/8'
.meas tran start_tap param='t_first-t_start'
.meas tran stop_clock param='t_clock-t_stop'
.end
