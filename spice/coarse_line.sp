* BUFFER CELL
.subckt coarse_line_buf vdd vss in mid out
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: tau_c about 12 ps at ss_hot with the 4-fin output half
Nn1 mid in vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device for equal rise and fall
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: drives the next buffer, one arbiter and one mux gate (9 fins)
Nn2 out mid vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Cw_mid mid vss {wire_ff*cscale*1e-15}
Cw_out out vss {wire_ff*cscale*1e-15}
.ends coarse_line_buf

* ARBITER
* A NAND mutex decides whether the tap or the stop rose first. Tap and stop enter through
* identical gates, so the decision point sits at zero time difference at every corner and the
* residue of a bin starts at the fixed lag of the stop residue path. The latch is transparent while
* the stop is high and holds the bit after it falls, because the mutex itself lets a still-high tap
* win once the stop has gone.
* held has no keeper. It floats for less than one reference period before the next stop opens
* the latch again, and leakage moves it by at most 7 mV in that time, at ss_hot.
.subckt coarse_line_arb vdd vss tap clk clk_n held open
Nap1 pass_n tap vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: request pull-up, light load on the tap
Nap2 pass_n stop_n vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: cross-coupled pull-up
Nan1 pass_n stop_n pass_m vss nmos_rvt l=20n nfin=2  $ 2 fins: cross-coupled device next to the output for fast regeneration
Nan2 pass_m tap vss vss nmos_rvt l=20n nfin=2  $ 2 fins: request device, series pair with the one above
Nbp1 stop_n clk vdd vdd pmos_rvt l=20n nfin=1  $ mirror of the tap side, so the mutex has no offset
Nbp2 stop_n pass_n vdd vdd pmos_rvt l=20n nfin=1  $ mirror of the tap side
Nbn1 stop_n pass_n stop_m vss nmos_rvt l=20n nfin=2  $ mirror of the tap side
Nbn2 stop_m clk vss vss nmos_rvt l=20n nfin=2  $ mirror of the tap side
Nlp1 held_p pass_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: latch input, sets held within a few ps for the mux
Nlp2 held clk_n held_p vdd pmos_rvt l=20n nfin=2  $ 2 fins: closes on the early inverted stop, ahead of the mutex's release. Leaks 0.9 nA into a low held at ss_hot, 7 mV in 4 ns
Nln1 held clk held_n vss nmos_rvt l=20n nfin=2  $ 2 fins: latch input clock device, leaks 0.3 nA out of a high held at ss_hot
Nln2 held_n pass_n vss vss nmos_rvt l=20n nfin=2  $ 2 fins: latch input
Ndp vdd stop_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: dummy gate, gives stop_n the latch input load pass_n carries, so the mutex stays symmetric
Ndn vss stop_n vss vss nmos_rvt l=20n nfin=2  $ 2 fins: dummy gate, see above
Nop open held vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives a mux NOR and the output inverter
Non open held vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Cw_pass_n pass_n vss {wire_ff*cscale*1e-15}
Cw_stop_n stop_n vss {wire_ff*cscale*1e-15}
Cw_pass_m pass_m vss {wire_ff*cscale*1e-15}
Cw_stop_m stop_m vss {wire_ff*cscale*1e-15}
Cw_held held vss {wire_ff*cscale*1e-15}
Cw_open open vss {wire_ff*cscale*1e-15}
Rpm pass_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
Rsm stop_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
.ends coarse_line_arb

* COARSE LINE
.subckt coarse_line vdd vss start stop therm_c7 therm_c6 therm_c5 therm_c4 therm_c3 therm_c2 therm_c1 therm_c0 res_a res_b

* input stages
* The stop is tapered up to the 53 gate fins of the arbiter clocks, the residue path and the mux enable.
* sm also drives the thermometer hold's NOR, whose 3 fins set the stop-to-clock delay to 22.5 ps at tt.
* sm is the early inverted stop that closes the latches before the mutexes release.
Xb0 vdd vss start m0 t0 coarse_line_buf
Nsi1 sx1 stop vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: same input load as the start buffer
Nsi2 sx1 stop vss vss nmos_rvt l=20n nfin=3  $ 3 fins: matched to the p device
Nsi3 sx2 sx1 vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: taper by about 3
Nsi4 sx2 sx1 vss vss nmos_rvt l=20n nfin=8  $ 8 fins: matched to the p device
Nsi5 sm sx2 vdd vdd pmos_rvt l=20n nfin=12  $ 12 fins: drives the sclk stage, 16 latch clock fins and 3 dummy fins
Nsi6 sm sx2 vss vss nmos_rvt l=20n nfin=12  $ 12 fins: matched to the p device
Nsi7 sclk sm vdd vdd pmos_rvt l=20n nfin=16  $ 16 fins: about 60 fins of load with a tap's edge rate
Nsi8 sclk sm vss vss nmos_rvt l=20n nfin=16  $ 16 fins: matched to the p device
Nsdp vdd sclk vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: dummy gates, bring sclk to 60 fins of load
Cw_sx1 sx1 vss {wire_ff*cscale*1e-15}
Cw_sx2 sx2 vss {wire_ff*cscale*1e-15}
Cw_sm sm vss {wire_ff*cscale*1e-15}
Cw_sclk sclk vss {wire_ff*cscale*1e-15}

* delay line, taps 1-8 sampled, taps 6-14 feed the residue mux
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
Xb14 vdd vss t13 m14 t14 coarse_line_buf

* arbiters
Xa1 vdd vss t1 sclk sm held1 open1 coarse_line_arb
Xa2 vdd vss t2 sclk sm held2 open2 coarse_line_arb
Xa3 vdd vss t3 sclk sm held3 open3 coarse_line_arb
Xa4 vdd vss t4 sclk sm held4 open4 coarse_line_arb
Xa5 vdd vss t5 sclk sm held5 open5 coarse_line_arb
Xa6 vdd vss t6 sclk sm held6 open6 coarse_line_arb
Xa7 vdd vss t7 sclk sm held7 open7 coarse_line_arb
Xa8 vdd vss t8 sclk sm held8 open8 coarse_line_arb

* thermometer outputs
* Each bit passes a gate that is open from the stop until the residue edge leaves on res_a, and the
* output inverter's gate holds it after that, until the next stop. The selection NORs follow the
* latches until the selected tap fires, so a boundary arbiter that resolves late can move the
* selection as well as the bit; holding the bits at the residue edge gives the code the count of the
* path that fired. Without the hold such an arbiter put the residue of the bin below under the count
* of the bin above, 8 codes high, in the ss_hot sweep of the sign-off run of commit c2b487e, and a
* hold taken at the mux enable instead read 9 codes low at ss_hot (tdc bench on its working tree).
Nfz1 frz_p sm vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NOR of the inverted stop and the residue edge, with the n side the 3 fins that the dummy on sm gave
Nfz2 frz res_a frz_p vdd pmos_rvt l=20n nfin=2  $ 2 fins: series pair
Nfz3 frz sm vss vss nmos_rvt l=20n nfin=1  $ 1 fin: closes the gates when the stop falls
Nfz4 frz res_a vss vss nmos_rvt l=20n nfin=1  $ 1 fin: closes the gates on the residue edge
Nfz5 frz_n frz vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives the eight p gates
Nfz6 frz_n frz vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Cw_frz_p frz_p vss {wire_ff*cscale*1e-15}
Cw_frz frz vss {wire_ff*cscale*1e-15}
Cw_frz_n frz_n vss {wire_ff*cscale*1e-15}
Nhn0 open1 frz hold0 vss nmos_rvt l=20n nfin=1  $ 1 fin: pass gate, n half
Nhp0 open1 frz_n hold0 vdd pmos_rvt l=20n nfin=1  $ 1 fin: pass gate, p half
Nqp0 therm_c0 hold0 vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: drives 1 fF of logic well inside 1.4 ns
Nqn0 therm_c0 hold0 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: matched to the p device
Cw_hold0 hold0 vss {wire_ff*cscale*1e-15}
Nhn1 open2 frz hold1 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp1 open2 frz_n hold1 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp1 therm_c1 hold1 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn1 therm_c1 hold1 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold1 hold1 vss {wire_ff*cscale*1e-15}
Nhn2 open3 frz hold2 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp2 open3 frz_n hold2 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp2 therm_c2 hold2 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn2 therm_c2 hold2 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold2 hold2 vss {wire_ff*cscale*1e-15}
Nhn3 open4 frz hold3 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp3 open4 frz_n hold3 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp3 therm_c3 hold3 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn3 therm_c3 hold3 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold3 hold3 vss {wire_ff*cscale*1e-15}
Nhn4 open5 frz hold4 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp4 open5 frz_n hold4 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp4 therm_c4 hold4 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn4 therm_c4 hold4 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold4 hold4 vss {wire_ff*cscale*1e-15}
Nhn5 open6 frz hold5 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp5 open6 frz_n hold5 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp5 therm_c5 hold5 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn5 therm_c5 hold5 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold5 hold5 vss {wire_ff*cscale*1e-15}
Nhn6 open7 frz hold6 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp6 open7 frz_n hold6 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp6 therm_c6 hold6 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn6 therm_c6 hold6 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold6 hold6 vss {wire_ff*cscale*1e-15}
Nhn7 open8 frz hold7 vss nmos_rvt l=20n nfin=1  $ same as bit 0
Nhp7 open8 frz_n hold7 vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqp7 therm_c7 hold7 vdd vdd pmos_rvt l=20n nfin=1  $ same as bit 0
Nqn7 therm_c7 hold7 vss vss nmos_rvt l=20n nfin=1  $ same as bit 0
Cw_hold7 hold7 vss {wire_ff*cscale*1e-15}
Cw_therm_c0 therm_c0 vss {wire_ff*cscale*1e-15}
Cw_therm_c1 therm_c1 vss {wire_ff*cscale*1e-15}
Cw_therm_c2 therm_c2 vss {wire_ff*cscale*1e-15}
Cw_therm_c3 therm_c3 vss {wire_ff*cscale*1e-15}
Cw_therm_c4 therm_c4 vss {wire_ff*cscale*1e-15}
Cw_therm_c5 therm_c5 vss {wire_ff*cscale*1e-15}
Cw_therm_c6 therm_c6 vss {wire_ff*cscale*1e-15}
Cw_therm_c7 therm_c7 vss {wire_ff*cscale*1e-15}

* tap load balance
* Taps 1-5 carry no mux gate and stages 9-14 no arbiter, so dummy gates give every stage the same
* load. Gates rather than capacitors, because a gate's capacitance does not follow cscale.
Ndm1 vss t1 vss vss nmos_rvt l=20n nfin=2  $ dummy mux tap gate
Ndm2 vss t2 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm3 vss t3 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm4 vss t4 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Ndm5 vss t5 vss vss nmos_rvt l=20n nfin=2  $ as on tap 1
Nda9p vdd t9 vdd vdd pmos_rvt l=20n nfin=1  $ dummy arbiter request gate, p side
Nda9n vss t9 vss vss nmos_rvt l=20n nfin=2  $ dummy arbiter request gate, n side
Nda10p vdd t10 vdd vdd pmos_rvt l=20n nfin=1  $ as on tap 9
Nda10n vss t10 vss vss nmos_rvt l=20n nfin=2  $ as on tap 9
Nda11p vdd t11 vdd vdd pmos_rvt l=20n nfin=1  $ as on tap 9
Nda11n vss t11 vss vss nmos_rvt l=20n nfin=2  $ as on tap 9
Nda12p vdd t12 vdd vdd pmos_rvt l=20n nfin=1  $ as on tap 9
Nda12n vss t12 vss vss nmos_rvt l=20n nfin=2  $ as on tap 9
Nda13p vdd t13 vdd vdd pmos_rvt l=20n nfin=1  $ as on tap 9
Nda13n vss t13 vss vss nmos_rvt l=20n nfin=2  $ as on tap 9
Nda14p vdd t14 vdd vdd pmos_rvt l=20n nfin=4  $ dummy arbiter request and next-buffer gates, p side (1 + 3 fins)
Nda14n vss t14 vss vss nmos_rvt l=20n nfin=5  $ dummy arbiter request and next-buffer gates, n side (2 + 3 fins)

* residue mux, tap n+6 where n is the count
* Path k conducts once tap k+6 rises if the latched bits read exactly k passed taps and the
* enable is up. The enable comes about 3 tau_c after the stop, once every arbiter away from the
* boundary has latched (before that the latches still hold the previous conversion), and at
* least 2 tau_c before the earliest selected tap. Only one selection device is on, it sits next
* to za, and the tap devices go straight to ground, so za and zb see the same load at every count.
* Each stack node is shared diffusion with no wire. za, zb and the stack nodes are all precharged
* until the enable, so they float for the same time before the edge and a path selected anew
* shares no charge with za.
Nsp0a sel0_p0 held1 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NOR of the enable and the bits around tap k, settles within 1 tau_c
Nsp0b sel0 sen_n sel0_p0 vdd pmos_rvt l=20n nfin=2  $ 2 fins: series pull-up
Nsn0a sel0 held1 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Nsn0b sel0 sen_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Cw_sel0 sel0 vss {wire_ff*cscale*1e-15}
Nsp1a sel1_p0 open1 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 0
Nsp1b sel1_p1 held2 sel1_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 0
Nsp1c sel1 sen_n sel1_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 0
Nsn1a sel1 open1 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Nsn1b sel1 held2 vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Nsn1c sel1 sen_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Cw_sel1 sel1 vss {wire_ff*cscale*1e-15}
Nsp2a sel2_p0 open2 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp2b sel2_p1 held3 sel2_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp2c sel2 sen_n sel2_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn2a sel2 open2 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn2b sel2 held3 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn2c sel2 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel2 sel2 vss {wire_ff*cscale*1e-15}
Nsp3a sel3_p0 open3 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp3b sel3_p1 held4 sel3_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp3c sel3 sen_n sel3_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn3a sel3 open3 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn3b sel3 held4 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn3c sel3 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel3 sel3 vss {wire_ff*cscale*1e-15}
Nsp4a sel4_p0 open4 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp4b sel4_p1 held5 sel4_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp4c sel4 sen_n sel4_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn4a sel4 open4 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn4b sel4 held5 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn4c sel4 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel4 sel4 vss {wire_ff*cscale*1e-15}
Nsp5a sel5_p0 open5 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp5b sel5_p1 held6 sel5_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp5c sel5 sen_n sel5_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn5a sel5 open5 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn5b sel5 held6 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn5c sel5 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel5 sel5 vss {wire_ff*cscale*1e-15}
Nsp6a sel6_p0 open6 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp6b sel6_p1 held7 sel6_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp6c sel6 sen_n sel6_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn6a sel6 open6 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn6b sel6 held7 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn6c sel6 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel6 sel6 vss {wire_ff*cscale*1e-15}
Nsp7a sel7_p0 open7 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp7b sel7_p1 held8 sel7_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp7c sel7 sen_n sel7_p1 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn7a sel7 open7 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn7b sel7 held8 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn7c sel7 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel7 sel7 vss {wire_ff*cscale*1e-15}
Nsp8a sel8_p0 open8 vdd vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsp8b sel8 sen_n sel8_p0 vdd pmos_rvt l=20n nfin=2  $ same as k = 1
Nsn8a sel8 open8 vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Nsn8b sel8 sen_n vss vss nmos_rvt l=20n nfin=1  $ same as k = 1
Cw_sel8 sel8 vss {wire_ff*cscale*1e-15}
Nmy0 za sel0 ma0 vss nmos_rvt l=20n nfin=2  $ 2 fins: selection device next to the output, za falls in under 10 ps
Nmx0 ma0 t6 vss vss nmos_rvt l=20n nfin=2  $ 2 fins: tap device, same as the selection device
Nmq0 ma0 sen vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharges the stack node until the enable
Nmy1 za sel1 ma1 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx1 ma1 t7 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq1 ma1 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy2 za sel2 ma2 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx2 ma2 t8 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq2 ma2 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy3 za sel3 ma3 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx3 ma3 t9 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq3 ma3 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy4 za sel4 ma4 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx4 ma4 t10 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq4 ma4 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy5 za sel5 ma5 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx5 ma5 t11 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq5 ma5 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy6 za sel6 ma6 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx6 ma6 t12 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq6 ma6 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy7 za sel7 ma7 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx7 ma7 t13 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq7 ma7 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmy8 za sel8 ma8 vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmx8 ma8 t14 vss vss nmos_rvt l=20n nfin=2  $ same path as k = 0
Nmq8 ma8 sen vdd vdd pmos_rvt l=20n nfin=1  $ same path as k = 0
Nmp za sen vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge until the enable
Nmo1 res_a za vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: fast edge into the amplifier's input
Nmo2 res_a za vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Cw_za za vss {wire_ff*cscale*1e-15}
Cw_res_a res_a vss {wire_ff*cscale*1e-15}

* mux enable
* A dynamic NAND of the delayed stop and the start, precharged while the start is low and held
* by keepers, so the enable stays up after the stop falls and drops only with the falling start.
* The residue edges then last until the start falls, as the amplifier needs.
Xsf1 vdd vss sclk sfm1 sfd1 coarse_line_buf
Xsf2 vdd vss sfd1 sfm2 sfd coarse_line_buf
Nfa2 sen_n t0 vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: precharge, overrides the low keeper when the start falls
Nfa3 sen_n sfd sfs vss nmos_rvt l=20n nfin=4  $ 4 fins: series pair, pulls down the nine NOR inputs (27 fins) within about 1 tau_c
Nfa4 sfs t0 vss vss nmos_rvt l=20n nfin=4  $ 4 fins: series pair
Nfk1 sen_n sen vss vss nmos_rvt l=20n nfin=1  $ 1 fin: low keeper, weak against the precharge
Nfk2 sen_n sen vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: high keeper, weak against the pull-down pair
Cw_sen_n sen_n vss {wire_ff*cscale*1e-15}
Cw_sfs sfs vss {wire_ff*cscale*1e-15}
Rsfs sfs vss {1e9*rscale}  $ 1 Gohm bleed: defines the NAND stack node at DC
Nep sen sen_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives the eleven precharge gates
Nen sen sen_n vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Cw_sen sen vss {wire_ff*cscale*1e-15}

* stop residue path, matched to taps 1-6 and one mux path
* s3 carries 8 dummy gate fins more than its tap, so res_b lags by about tau_c/5. One fine step
* of that is the redundancy that the decode takes off, and the rest makes up the chain's own
* negative residue offset, so that a bin's residue runs from about tau_c/8 to 9 tau_c/8 at tt and
* the fine count stays clear of both ends of the line's 0 to 10. Gates rather than capacitors, so
* the lag tracks tau_c.
Xs1 vdd vss sclk sm1 s1 coarse_line_buf
Xs2 vdd vss s1 sm2 s2 coarse_line_buf
Xs3 vdd vss s2 sm3 s3 coarse_line_buf
Xs4 vdd vss s3 sm4 s4 coarse_line_buf
Xs5 vdd vss s4 sm5 s5 coarse_line_buf
Xs6 vdd vss s5 sm6 s6 coarse_line_buf
Nds1p vdd s1 vdd vdd pmos_rvt l=20n nfin=1  $ dummy arbiter request gate, as on the line
Nds1n vss s1 vss vss nmos_rvt l=20n nfin=4  $ dummy arbiter request and mux tap gates, as on the line (2 + 2 fins)
Nds2p vdd s2 vdd vdd pmos_rvt l=20n nfin=1  $ as on s1
Nds2n vss s2 vss vss nmos_rvt l=20n nfin=4  $ as on s1
Nds3p vdd s3 vdd vdd pmos_rvt l=20n nfin=1  $ as on s1
Nds3n vss s3 vss vss nmos_rvt l=20n nfin=4  $ as on s1
Nrs3p vdd s3 vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: with the n side, the residue lag above
Nrs3n vss s3 vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Nds4p vdd s4 vdd vdd pmos_rvt l=20n nfin=1  $ as on s1
Nds4n vss s4 vss vss nmos_rvt l=20n nfin=4  $ as on s1
Nds5p vdd s5 vdd vdd pmos_rvt l=20n nfin=1  $ as on s1
Nds5n vss s5 vss vss nmos_rvt l=20n nfin=4  $ as on s1
Nds6p vdd s6 vdd vdd pmos_rvt l=20n nfin=4  $ dummy arbiter request and next-buffer gates, as on tap 6 (1 + 3 fins)
Nds6n vss s6 vss vss nmos_rvt l=20n nfin=5  $ dummy arbiter request and next-buffer gates, as on tap 6 (2 + 3 fins)
Nrpa selr_p0 vss vdd vdd pmos_rvt l=20n nfin=2  $ replica of a selection NOR, so the selection gate droops alike when the path fires
Nrpb selr_p1 vss selr_p0 vdd pmos_rvt l=20n nfin=2  $ replica NOR pull-up stack
Nrpc selr sen_n selr_p1 vdd pmos_rvt l=20n nfin=2  $ replica NOR pull-up stack
Nrna selr vss vss vss nmos_rvt l=20n nfin=2  $ replica of the two NOR pull-downs on the bits, held off (1 + 1 fin)
Nrnc selr sen_n vss vss nmos_rvt l=20n nfin=1  $ replica NOR pull-down
Cw_selr selr vss {wire_ff*cscale*1e-15}
Nny zb selr mb vss nmos_rvt l=20n nfin=2  $ replica of a selection device
Nnx mb s6 vss vss nmos_rvt l=20n nfin=2  $ replica of a mux tap device
Nnd zb vss vss vss nmos_rvt l=20n nfin=16  $ off selection devices: zb carries the drains of the eight paths za has beside its own (8 x 2 fins)
Nnq mb sen vdd vdd pmos_rvt l=20n nfin=1  $ replica of a stack-node precharge
Nnp zb sen vdd vdd pmos_rvt l=20n nfin=1  $ replica of the za precharge
Nno1 res_b zb vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: same output stage as res_a
Nno2 res_b zb vss vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Cw_zb zb vss {wire_ff*cscale*1e-15}
Cw_res_b res_b vss {wire_ff*cscale*1e-15}
Ndbp vdd res_b vdd vdd pmos_rvt l=20n nfin=2  $ dummy gates: the hold NOR's 3 fins on res_a
Ndbn vss res_b vss vss nmos_rvt l=20n nfin=1  $ dummy gates, n side
.ends coarse_line
