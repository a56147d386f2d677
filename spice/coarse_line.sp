* BUFFER CELL
.subckt coarse_line_buf vdd vss in mid out
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: tau_c 10.5 ps at tt against a tap load of one arbiter and one mux gate
Nn1 mid in vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device for equal rise and fall
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: same drive as the first half so every tap edge has the same slope
Nn2 out mid vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Cw_mid mid vss {wire_ff*cscale*1e-15}
Cw_out out vss {wire_ff*cscale*1e-15}
.ends coarse_line_buf

* ARBITER
* True single-phase flip-flop sampling the inverted tap d on the rising clock. y is the sampled
* d while clk is high and precharges high while clk is low; q_n is the held thermometer bit.
.subckt coarse_line_arb vdd vss d clk y q_n
Np1 a d vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: charges x within ~5 ps, which sets the setup time
Np2 x clk a vdd pmos_rvt l=20n nfin=2  $ 2 fins: in series with the input device, same size
Nn1 x d vss vss nmos_rvt l=20n nfin=1  $ 1 fin: same input load on every tap
Np3 y clk vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge has the whole low clock phase
Nn2 y x b vss nmos_rvt l=20n nfin=1  $ 1 fin: light load on x, y still settles within 1 tau_c
Nn3 b clk vss vss nmos_rvt l=20n nfin=1  $ 1 fin: matched to the evaluation device above it
Np4 q_n y vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: drives 1 fF of logic in ~10 ps, ample before 1.4 ns
Nn4 q_n clk c vss nmos_rvt l=20n nfin=1  $ 1 fin: output stack, off while clk is low so q_n holds
Nn5 c y vss vss nmos_rvt l=20n nfin=1  $ 1 fin: matched to the clock device
Rb b vss {1e9*rscale}  $ 1 Gohm bleed: defines the floating stack node at DC, 1 us time constant
Rq q_n vss {1e9*rscale}  $ 1 Gohm bleed: defines the held output at DC, droop about 2 mV in 4 ns
Cw_a a vss {wire_ff*cscale*1e-15}
Cw_x x vss {wire_ff*cscale*1e-15}
Cw_y y vss {wire_ff*cscale*1e-15}
Cw_b b vss {wire_ff*cscale*1e-15}
Cw_q_n q_n vss {wire_ff*cscale*1e-15}
Cw_c c vss {wire_ff*cscale*1e-15}
.ends coarse_line_arb

* COARSE LINE
.subckt coarse_line vdd vss start stop therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0 res_a res_b

* input buffers
Xb0 vdd vss start m0 t0 coarse_line_buf
Nsi1 sm stop vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: same input load as the start buffer
Nsi2 sm stop vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Nsi3 sclk sm vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: drives 8 arbiter clocks (40 fins) with a ~5 ps edge
Nsi4 sclk sm vss vss nmos_rvt l=20n nfin=8  $ 8 fins: matched to the p device
Cw_sm sm vss {wire_ff*cscale*1e-15}
Cw_sclk sclk vss {wire_ff*cscale*1e-15}

* delay line, taps 1-8 sampled, taps 5-13 feed the residue mux
Xb1 vdd vss t0 m1 t1 coarse_line_buf
Xb2 vdd vss t1 m2 t2 coarse_line_buf
Xb3 vdd vss t2 m3 t3 coarse_line_buf
Xb4 vdd vss t3 m4 t4 coarse_line_buf
Xb5 vdd vss t4 m5 t5 coarse_line_buf
Xb6 vdd vss t5 m6 t6 coarse_line_buf
Xb7 vdd vss t6 m7 t7 coarse_line_buf
Xb8 vdd vss t7 m8 t8 coarse_line_buf
Xb9 vdd vss t8 m9 t9 coarse_line_buf
Xb10 vdd vss t9 m10 t10 coarse_line_buf
Xb11 vdd vss t10 m11 t11 coarse_line_buf
Xb12 vdd vss t11 m12 t12 coarse_line_buf
Xb13 vdd vss t12 m13 t13 coarse_line_buf

* arbiters
Xa1 vdd vss m1 sclk y1 therm_c0 coarse_line_arb
Xa2 vdd vss m2 sclk y2 therm_c1 coarse_line_arb
Xa3 vdd vss m3 sclk y3 therm_c2 coarse_line_arb
Xa4 vdd vss m4 sclk y4 therm_c3 coarse_line_arb
Xa5 vdd vss m5 sclk y5 therm_c4 coarse_line_arb
Xa6 vdd vss m6 sclk y6 therm_c5 coarse_line_arb
Xa7 vdd vss m7 sclk y7 therm_c6 coarse_line_arb
Xa8 vdd vss m8 sclk y8 therm_c7 coarse_line_arb
Cw_therm_c0 therm_c0 vss {wire_ff*cscale*1e-15}
Cw_therm_c1 therm_c1 vss {wire_ff*cscale*1e-15}
Cw_therm_c2 therm_c2 vss {wire_ff*cscale*1e-15}
Cw_therm_c3 therm_c3 vss {wire_ff*cscale*1e-15}
Cw_therm_c4 therm_c4 vss {wire_ff*cscale*1e-15}
Cw_therm_c5 therm_c5 vss {wire_ff*cscale*1e-15}
Cw_therm_c6 therm_c6 vss {wire_ff*cscale*1e-15}
Cw_therm_c7 therm_c7 vss {wire_ff*cscale*1e-15}

* tap load balance
* Taps 1-4 carry no mux gate and stages 9-13 no arbiter, so gate-equivalent capacitors give every
* stage the same load.
Cdt1 t1 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load on tap 1
Cdt2 t2 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load on tap 2
Cdt3 t3 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load on tap 3
Cdt4 t4 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load on tap 4
Cdm9 m9 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load on stage 9
Cdm10 m10 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load on stage 10
Cdm11 m11 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load on stage 11
Cdm12 m12 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load on stage 12
Cdm13 m13 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load on stage 13

* residue mux, tap n+5 where n is the count
* Path k conducts once tap k+5 rises if arbiter k+1 saw its tap not passed (y high while the
* stop is high). The foot opens 2 tau_c after the stop clock, when every y has settled, and
* at least 1.5 tau_c before the selected tap rises.
Nmx0 za t5 ma0 vss nmos_rvt l=20n nfin=1  $ 1 fin: tap device next to the output for the fastest edge
Nmy0 ma0 y1 fa vss nmos_rvt l=20n nfin=1  $ 1 fin: selection device
Nmx1 za t6 ma1 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy1 ma1 y2 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx2 za t7 ma2 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy2 ma2 y3 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx3 za t8 ma3 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy3 ma3 y4 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx4 za t9 ma4 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy4 ma4 y5 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx5 za t10 ma5 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy5 ma5 y6 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx6 za t11 ma6 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy6 ma6 y7 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx7 za t12 ma7 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy7 ma7 y8 fa vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmx8 za t13 ma8 vss nmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy8 ma8 vdd fa vss nmos_rvt l=20n nfin=1  $ always selected: saturation at 8
Nmf fa sfoot vss vss nmos_rvt l=20n nfin=4  $ 4 fins: shared foot, one path conducts at a time
Nmp za t0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the low reference phase
Nmo1 res_a za vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: ~4 ps edge into the amplifier's 0.8 fF input; a slow edge delays ring A's start
Nmo2 res_a za vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Rfa fa vss {1e9*rscale}  $ 1 Gohm bleed: defines the mux stack at DC while every path is off
Cw_za za vss {wire_ff*cscale*1e-15}
Cza za vss {0.19*cscale*1e-15}  $ sets the residue offset: a code edge starts near 1.7 ps of residue at tt
Cw_fa fa vss {wire_ff*cscale*1e-15}
Cw_res_a res_a vss {wire_ff*cscale*1e-15}
Cw_ma0 ma0 vss {wire_ff*cscale*1e-15}
Cw_ma1 ma1 vss {wire_ff*cscale*1e-15}
Cw_ma2 ma2 vss {wire_ff*cscale*1e-15}
Cw_ma3 ma3 vss {wire_ff*cscale*1e-15}
Cw_ma4 ma4 vss {wire_ff*cscale*1e-15}
Cw_ma5 ma5 vss {wire_ff*cscale*1e-15}
Cw_ma6 ma6 vss {wire_ff*cscale*1e-15}
Cw_ma7 ma7 vss {wire_ff*cscale*1e-15}
Cw_ma8 ma8 vss {wire_ff*cscale*1e-15}

* mux foot
* The foot opens 2 tau_c after the stop clock, once every arbiter's y has settled; before that
* the precharged y of a passed tap would let its path fire. It closes with the falling start
* so the precharge never fights a path.
Xsf vdd vss sclk sfm sfd coarse_line_buf
Nfa1 sfn sfd vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NAND of the delayed stop and the start
Nfa2 sfn t0 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NAND of the delayed stop and the start
Nfa3 sfn sfd sfs vss nmos_rvt l=20n nfin=2  $ 2 fins: series pair, about one buffer delay with the inverter
Nfa4 sfs t0 vss vss nmos_rvt l=20n nfin=2  $ 2 fins: series pair
Nfa5 sfoot sfn vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: drives both feet (8 fins)
Nfa6 sfoot sfn vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Cw_sfn sfn vss {wire_ff*cscale*1e-15}
Cw_sfs sfs vss {wire_ff*cscale*1e-15}
Rsfs sfs vss {1e9*rscale}  $ 1 Gohm bleed: defines the NAND stack node at DC
Cw_sfoot sfoot vss {wire_ff*cscale*1e-15}

* stop residue path, matched to tap 5 and one mux path
Xs1 vdd vss sclk sm1 s1 coarse_line_buf
Xs2 vdd vss s1 sm2 s2 coarse_line_buf
Xs3 vdd vss s2 sm3 s3 coarse_line_buf
Xs4 vdd vss s3 sm4 s4 coarse_line_buf
Xs5 vdd vss s4 sm5 s5 coarse_line_buf
Cdsm1 sm1 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load, as on the line
Cdsm2 sm2 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load, as on the line
Cdsm3 sm3 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load, as on the line
Cdsm4 sm4 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load, as on the line
Cdsm5 sm5 vss {0.135*cscale*1e-15}  $ 3 gate fins at 0.045 fF: arbiter input load, as on the line
Cdt13 t13 vss {0.180*cscale*1e-15}  $ 4 gate fins at 0.045 fF: next-buffer load on the last tap
Cds1 s1 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load, as on the line
Cds2 s2 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load, as on the line
Cds3 s3 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load, as on the line
Cds4 s4 vss {0.045*cscale*1e-15}  $ 1 gate fin at 0.045 fF: mux gate load, as on the line
Cds5 s5 vss {0.180*cscale*1e-15}  $ 4 gate fins at 0.045 fF: next-buffer load, as on the line
Nnx zb s5 mb vss nmos_rvt l=20n nfin=1  $ replica of a mux tap device
Nny mb vdd gb vss nmos_rvt l=20n nfin=1  $ replica of a selection device
Nnf gb sfoot vss vss nmos_rvt l=20n nfin=4  $ replica of the shared foot
Nnp zb sclk vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge while the stop is low
Nno1 res_b zb vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: same output stage as res_a
Nno2 res_b zb vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Rgb gb vss {1e9*rscale}  $ 1 Gohm bleed: as on the mux foot
Cw_zb zb vss {wire_ff*cscale*1e-15}
Cw_mb mb vss {wire_ff*cscale*1e-15}
Cw_gb gb vss {wire_ff*cscale*1e-15}
Cw_res_b res_b vss {wire_ff*cscale*1e-15}
.ends coarse_line
