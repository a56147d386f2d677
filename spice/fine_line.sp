* BUFFER CELL, replica of the coarse line's
.subckt fine_line_buf vdd vss in mid out
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse buffer so the fine step tracks tau_c
Nn1 mid in vss vss nmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse buffer
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse buffer
Nn2 out mid vss vss nmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse buffer
Cw_mid mid vss {wire_ff*cscale*1e-15}
Cw_out out vss {wire_ff*cscale*1e-15}
Cg out vss {0.05*cscale*1e-15}  $ stands for the mux gate each coarse tap carries
.ends fine_line_buf

* ARBITER, replica of the coarse line's
.subckt fine_line_arb vdd vss d clk q_n
Np1 a d vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse arbiter, same setup time
Np2 x clk a vdd pmos_rvt l=20n nfin=2  $ 2 fins: replica of the coarse arbiter
Nn1 x d vss vss nmos_rvt l=20n nfin=1  $ 1 fin: replica of the coarse arbiter
Np3 y clk vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: replica of the coarse arbiter
Nn2 y x b vss nmos_rvt l=20n nfin=1  $ 1 fin: replica of the coarse arbiter
Nn3 b clk vss vss nmos_rvt l=20n nfin=1  $ 1 fin: replica of the coarse arbiter
Np4 q_n y vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: drives 1 fF of logic
Nn4 q_n clk c vss nmos_rvt l=20n nfin=1  $ 1 fin: output stack, q_n holds while clk is low
Nn5 c y vss vss nmos_rvt l=20n nfin=1  $ 1 fin: matched to the clock device
Rb b vss {1e9*rscale}  $ 1 Gohm bleed: defines the floating stack node at DC, 1 us time constant
Rq q_n vss {1e9*rscale}  $ 1 Gohm bleed: defines the held output at DC, droop about 2 mV in 4 ns
Cw_a a vss {wire_ff*cscale*1e-15}
Cw_x x vss {wire_ff*cscale*1e-15}
Cw_y y vss {wire_ff*cscale*1e-15}
Cw_b b vss {wire_ff*cscale*1e-15}
Cw_q_n q_n vss {wire_ff*cscale*1e-15}
Cw_c c vss {wire_ff*cscale*1e-15}
Cg y vss {0.05*cscale*1e-15}  $ stands for the mux gate on the coarse arbiter's y
.ends fine_line_arb

* FINE LINE
.subckt fine_line vdd vss start stop therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0
Xb1 vdd vss start m1 t1 fine_line_buf
Xb2 vdd vss t1 m2 t2 fine_line_buf
Xb3 vdd vss t2 m3 t3 fine_line_buf
Xb4 vdd vss t3 m4 t4 fine_line_buf
Xb5 vdd vss t4 m5 t5 fine_line_buf
Xb6 vdd vss t5 m6 t6 fine_line_buf
Xb7 vdd vss t6 m7 t7 fine_line_buf
Xb8 vdd vss t7 m8 t8 fine_line_buf
Xa1 vdd vss m1 stop therm_f0 fine_line_arb
Xa2 vdd vss m2 stop therm_f1 fine_line_arb
Xa3 vdd vss m3 stop therm_f2 fine_line_arb
Xa4 vdd vss m4 stop therm_f3 fine_line_arb
Xa5 vdd vss m5 stop therm_f4 fine_line_arb
Xa6 vdd vss m6 stop therm_f5 fine_line_arb
Xa7 vdd vss m7 stop therm_f6 fine_line_arb
Xa8 vdd vss m8 stop therm_f7 fine_line_arb
Cw_therm_f0 therm_f0 vss {wire_ff*cscale*1e-15}
Cw_therm_f1 therm_f1 vss {wire_ff*cscale*1e-15}
Cw_therm_f2 therm_f2 vss {wire_ff*cscale*1e-15}
Cw_therm_f3 therm_f3 vss {wire_ff*cscale*1e-15}
Cw_therm_f4 therm_f4 vss {wire_ff*cscale*1e-15}
Cw_therm_f5 therm_f5 vss {wire_ff*cscale*1e-15}
Cw_therm_f6 therm_f6 vss {wire_ff*cscale*1e-15}
Cw_therm_f7 therm_f7 vss {wire_ff*cscale*1e-15}
.ends fine_line
