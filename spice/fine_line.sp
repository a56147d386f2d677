* BUFFER CELL, replica of the coarse line's
.subckt fine_line_buf vdd vss in mid out
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3  $ replica of the coarse buffer, so the fine step tracks tau_c
Nn1 mid in vss vss nmos_rvt l=20n nfin=3  $ replica of the coarse buffer, so the fine step tracks tau_c
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4  $ replica of the coarse buffer, so the fine step tracks tau_c
Nn2 out mid vss vss nmos_rvt l=20n nfin=4  $ replica of the coarse buffer, so the fine step tracks tau_c
Cw_mid mid vss {wire_ff*cscale*1e-15}
Cw_out out vss {wire_ff*cscale*1e-15}
.ends fine_line_buf

* ARBITER, the coarse line's mutex and latch
* held is the thermometer bit, so the cell drives no open pin and has no keeper. held floats for
* less than one reference period before the next stop opens the latch again, and leakage moves it
* by at most 3 mV in that time, at ss_hot.
.subckt fine_line_arb vdd vss tap clk clk_n held
Nap1 pass_n tap vdd vdd pmos_rvt l=20n nfin=1  $ replica of the coarse arbiter
Nap2 pass_n stop_n vdd vdd pmos_rvt l=20n nfin=1  $ replica of the coarse arbiter
Nan1 pass_n stop_n pass_m vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Nan2 pass_m tap vss vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Nbp1 stop_n clk vdd vdd pmos_rvt l=20n nfin=1  $ replica of the coarse arbiter
Nbp2 stop_n pass_n vdd vdd pmos_rvt l=20n nfin=1  $ replica of the coarse arbiter
Nbn1 stop_n pass_n stop_m vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Nbn2 stop_m clk vss vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Nlp1 held_p pass_n vdd vdd pmos_rvt l=20n nfin=2  $ replica of the coarse arbiter, sets held and 1 fF of logic within 20 ps
Nlp2 held clk_n held_p vdd pmos_rvt l=20n nfin=2  $ replica of the coarse arbiter. Leaks 0.9 nA into a low held at ss_hot, 2.5 mV in 4 ns
Nln1 held clk held_n vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Nln2 held_n pass_n vss vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Ndp vdd stop_n vdd vdd pmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Ndn vss stop_n vss vss nmos_rvt l=20n nfin=2  $ replica of the coarse arbiter
Cw_pass_n pass_n vss {wire_ff*cscale*1e-15}
Cw_stop_n stop_n vss {wire_ff*cscale*1e-15}
Cw_pass_m pass_m vss {wire_ff*cscale*1e-15}
Cw_stop_m stop_m vss {wire_ff*cscale*1e-15}
Cw_held held vss {wire_ff*cscale*1e-15}
Rpm pass_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
Rsm stop_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
.ends fine_line_arb

* FINE LINE
.subckt fine_line vdd vss start stop therm_f9 therm_f8 therm_f7 therm_f6 therm_f5 therm_f4 therm_f3 therm_f2 therm_f1 therm_f0

* input stages
* Start and stop pass through the same tapered chain as the coarse line's stop, into the same
* load, so tap k is counted when the stop lags the start by k tau_c. The start side carries 5
* dummy fins more than the stop side on am, which moves every fine threshold up by about 0.4 ps.
Nai1 ax1 start vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: as the coarse stop input
Nai2 ax1 start vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Nai3 ax2 ax1 vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: as the coarse stop taper
Nai4 ax2 ax1 vss vss nmos_rvt l=20n nfin=8  $ 8 fins: matched to the p device
Nai5 am ax2 vdd vdd pmos_rvt l=20n nfin=12  $ 12 fins: as the coarse stop taper
Nai6 am ax2 vss vss nmos_rvt l=20n nfin=12  $ 12 fins: matched to the p device
Nai7 t0 am vdd vdd pmos_rvt l=20n nfin=16  $ 16 fins: as the coarse stop driver
Nai8 t0 am vss vss nmos_rvt l=20n nfin=16  $ 16 fins: matched to the p device
Nadp vdd am vdd vdd pmos_rvt l=20n nfin=20  $ dummy gates: the 20 latch clock fins that sm carries on the stop side
Nadn vss am vss vss nmos_rvt l=20n nfin=8  $ dummy gates: the 3 dummy fins on sm and 5 more
Natp vdd t0 vdd vdd pmos_rvt l=20n nfin=15  $ dummy gates: with the first buffer, the 10 p clock fins and 8 dummy fins on sclk
Natn vss t0 vss vss nmos_rvt l=20n nfin=37  $ dummy gates: with the first buffer, the 40 n clock fins on sclk
Nsi1 sx1 stop vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: as the coarse stop input
Nsi2 sx1 stop vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Nsi3 sx2 sx1 vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: as the coarse stop taper
Nsi4 sx2 sx1 vss vss nmos_rvt l=20n nfin=8  $ 8 fins: matched to the p device
Nsi5 sm sx2 vdd vdd pmos_rvt l=20n nfin=12  $ 12 fins: as the coarse stop taper
Nsi6 sm sx2 vss vss nmos_rvt l=20n nfin=12  $ 12 fins: matched to the p device
Nsi7 sclk sm vdd vdd pmos_rvt l=20n nfin=16  $ 16 fins: as the coarse stop driver
Nsi8 sclk sm vss vss nmos_rvt l=20n nfin=16  $ 16 fins: matched to the p device
Nsdp vdd sclk vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: dummy gates, as on the coarse sclk
Nsdn vss sm vss vss nmos_rvt l=20n nfin=3  $ 3 fins: dummy gates, as on the coarse sm
Cw_ax1 ax1 vss {wire_ff*cscale*1e-15}
Cw_ax2 ax2 vss {wire_ff*cscale*1e-15}
Cw_am am vss {wire_ff*cscale*1e-15}
Cw_t0 t0 vss {wire_ff*cscale*1e-15}
Cw_sx1 sx1 vss {wire_ff*cscale*1e-15}
Cw_sx2 sx2 vss {wire_ff*cscale*1e-15}
Cw_sm sm vss {wire_ff*cscale*1e-15}
Cw_sclk sclk vss {wire_ff*cscale*1e-15}

* delay line
Xb1 vdd vss t0 m1 t1 fine_line_buf
Xb2 vdd vss t1 m2 t2 fine_line_buf
Xb3 vdd vss t2 m3 t3 fine_line_buf
Xb4 vdd vss t3 m4 t4 fine_line_buf
Xb5 vdd vss t4 m5 t5 fine_line_buf
Xb6 vdd vss t5 m6 t6 fine_line_buf
Xb7 vdd vss t6 m7 t7 fine_line_buf
Xb8 vdd vss t7 m8 t8 fine_line_buf
Xb9 vdd vss t8 m9 t9 fine_line_buf
Xb10 vdd vss t9 m10 t10 fine_line_buf

* tap load balance
* Every tap carries the mux gate of its coarse counterpart, and the last tap the next buffer.
Ndm1 vss t1 vss vss nmos_rvt l=20n nfin=2  $ dummy mux tap gate, as on the coarse taps
Ndm2 vss t2 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm3 vss t3 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm4 vss t4 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm5 vss t5 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm6 vss t6 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm7 vss t7 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm8 vss t8 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm9 vss t9 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm10 vss t10 vss vss nmos_rvt l=20n nfin=5  $ dummy mux tap and next-buffer gates, n side (2 + 3 fins)
Ndbp vdd t10 vdd vdd pmos_rvt l=20n nfin=3  $ dummy next-buffer gate, p side

* arbiters
* The thermometer bits come straight from the latches.
Xa1 vdd vss t1 sclk sm therm_f0 fine_line_arb
Xa2 vdd vss t2 sclk sm therm_f1 fine_line_arb
Xa3 vdd vss t3 sclk sm therm_f2 fine_line_arb
Xa4 vdd vss t4 sclk sm therm_f3 fine_line_arb
Xa5 vdd vss t5 sclk sm therm_f4 fine_line_arb
Xa6 vdd vss t6 sclk sm therm_f5 fine_line_arb
Xa7 vdd vss t7 sclk sm therm_f6 fine_line_arb
Xa8 vdd vss t8 sclk sm therm_f7 fine_line_arb
Xa9 vdd vss t9 sclk sm therm_f8 fine_line_arb
Xa10 vdd vss t10 sclk sm therm_f9 fine_line_arb

* thermometer wires
Cw_therm_f0 therm_f0 vss {wire_ff*cscale*1e-15}
Cw_therm_f1 therm_f1 vss {wire_ff*cscale*1e-15}
Cw_therm_f2 therm_f2 vss {wire_ff*cscale*1e-15}
Cw_therm_f3 therm_f3 vss {wire_ff*cscale*1e-15}
Cw_therm_f4 therm_f4 vss {wire_ff*cscale*1e-15}
Cw_therm_f5 therm_f5 vss {wire_ff*cscale*1e-15}
Cw_therm_f6 therm_f6 vss {wire_ff*cscale*1e-15}
Cw_therm_f7 therm_f7 vss {wire_ff*cscale*1e-15}
Cw_therm_f8 therm_f8 vss {wire_ff*cscale*1e-15}
Cw_therm_f9 therm_f9 vss {wire_ff*cscale*1e-15}
.ends fine_line
