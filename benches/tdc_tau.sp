* coarse buffer delay
.include %HEADER%
.include %NETLIST%
.options method=trap
* power-up instead of an operating point; dynamic nodes leave ngspice's DC solver stuck
Vdd vdd 0 pwl(0 0 100p {vdd})
.ic v(xrx.x)={vdd/2}
Vref ref_src 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
Rref ref_src ref_in 200
Vfb fb_src 0 pulse(0 {vdd} 1.3n 20p 20p 300p 4n)
Rfb fb_src fb_clk 200
Xrx vdd 0 ref_in ref_clk refrx
Clog ref_clk 0 1f
Xcl vdd 0 ref_clk fb_clk c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b coarse_line
Cra res_a 0 0.5f
Crb res_b 0 0.5f
Cc7 c7 0 1f
Cc6 c6 0 1f
Cc5 c5 0 1f
Cc4 c4 0 1f
Cc3 c3 0 1f
Cc2 c2 0 1f
Cc1 c1 0 1f
Cc0 c0 0 1f
.tran 1p 0.6n 0 1p uic
.meas tran t_first when v(xcl.t1)={vdd/2} rise=1 td=0.25n
.meas tran t_last when v(xcl.t9)={vdd/2} rise=1 td=0.25n
.meas tran tau_c param='(t_last-t_first)/8'
.end
