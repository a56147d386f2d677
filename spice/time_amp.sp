* UNIT CELL
* Tri-state inverter with its enable devices next to the rails. The input devices sit on the
* stage node in both modes, so the stage carries the same drains and gates whichever mode. A
* switched-off cell's stack node floats and shares charge with the stage node at each edge. A
* device tying each stack node to the stage node while off moved the period ratio to 9.6 and bent
* the transfer more, so it was not kept (doc/failures.rst).
.subckt time_amp_cell vdd vss in out en en_n
Np1 out in pm vdd pmos_rvt l=20n nfin=4  $ 4 fins: twice the enable device, so its stack node stays small against the stage node
Np2 pm en_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: smallest enable that keeps sigma(dVth) at 18 mV
Nn1 out in nm vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Nn2 nm en vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
.ends time_amp_cell

* UNIT CELL WITH RUN GATE
* Stage 1's cells carry the ring's run gate in their pull-down stack, so all eight are the same
* unit and the switched ones take the same enable lines as stages 2 and 3.
.subckt time_amp_cell_go vdd vss in out go en en_n
Np1 out in pm vdd pmos_rvt l=20n nfin=4  $ as in the unit cell
Np2 pm en_n vdd vdd pmos_rvt l=20n nfin=2  $ as in the unit cell
Nn1 out in ng vss nmos_rvt l=20n nfin=4  $ as in the unit cell
Nn3 ng go nm vss nmos_rvt l=20n nfin=4  $ 4 fins: run gate, as wide as the input device so the stack stays close to the other stages
Nn2 nm en vss vss nmos_rvt l=20n nfin=2  $ as in the unit cell
.ends time_amp_cell_go

* TIME AMPLIFIER
.subckt time_amp vdd vss ta_en in_a in_b amp_a amp_b

* ring A
* Stage 1 is a NAND of n3 and go: its pull-downs wait for go, and a stopped ring parks with n1
* high. Cell 0 of every stage always runs, and cells 1-7 of every stage run while sn is high and
* swn low. Both rings share sn and swn, so every switched device of both rings sees one pair of
* lines.
Xa10 vdd vss n3a n1a go_a vdd vss time_amp_cell_go
Xa11 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa12 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa13 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa14 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa15 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa16 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa17 vdd vss n3a n1a go_a sn swn time_amp_cell_go
Xa20 vdd vss n1a n2a vdd vss time_amp_cell
Xa21 vdd vss n1a n2a sn swn time_amp_cell
Xa22 vdd vss n1a n2a sn swn time_amp_cell
Xa23 vdd vss n1a n2a sn swn time_amp_cell
Xa24 vdd vss n1a n2a sn swn time_amp_cell
Xa25 vdd vss n1a n2a sn swn time_amp_cell
Xa26 vdd vss n1a n2a sn swn time_amp_cell
Xa27 vdd vss n1a n2a sn swn time_amp_cell
Xa30 vdd vss n2a n3a vdd vss time_amp_cell
Xa31 vdd vss n2a n3a sn swn time_amp_cell
Xa32 vdd vss n2a n3a sn swn time_amp_cell
Xa33 vdd vss n2a n3a sn swn time_amp_cell
Xa34 vdd vss n2a n3a sn swn time_amp_cell
Xa35 vdd vss n2a n3a sn swn time_amp_cell
Xa36 vdd vss n2a n3a sn swn time_amp_cell
Xa37 vdd vss n2a n3a sn swn time_amp_cell
Cw_n1a n1a vss {wire_ff*cscale*1e-15}
Cw_n2a n2a vss {wire_ff*cscale*1e-15}
Cw_n3a n3a vss {wire_ff*cscale*1e-15}

* ring B
Xb10 vdd vss n3b n1b go_b vdd vss time_amp_cell_go
Xb11 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb12 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb13 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb14 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb15 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb16 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb17 vdd vss n3b n1b go_b sn swn time_amp_cell_go
Xb20 vdd vss n1b n2b vdd vss time_amp_cell
Xb21 vdd vss n1b n2b sn swn time_amp_cell
Xb22 vdd vss n1b n2b sn swn time_amp_cell
Xb23 vdd vss n1b n2b sn swn time_amp_cell
Xb24 vdd vss n1b n2b sn swn time_amp_cell
Xb25 vdd vss n1b n2b sn swn time_amp_cell
Xb26 vdd vss n1b n2b sn swn time_amp_cell
Xb27 vdd vss n1b n2b sn swn time_amp_cell
Xb30 vdd vss n2b n3b vdd vss time_amp_cell
Xb31 vdd vss n2b n3b sn swn time_amp_cell
Xb32 vdd vss n2b n3b sn swn time_amp_cell
Xb33 vdd vss n2b n3b sn swn time_amp_cell
Xb34 vdd vss n2b n3b sn swn time_amp_cell
Xb35 vdd vss n2b n3b sn swn time_amp_cell
Xb36 vdd vss n2b n3b sn swn time_amp_cell
Xb37 vdd vss n2b n3b sn swn time_amp_cell
Cw_n1b n1b vss {wire_ff*cscale*1e-15}
Cw_n2b n2b vss {wire_ff*cscale*1e-15}
Cw_n3b n3b vss {wire_ff*cscale*1e-15}

* ring starts
* Both start paths are the same circuit. r is precharged while in_a is low and held low for the
* rest of the conversion, because in_b may fall before the rings stop.
Nra0 r_a in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the idle phase
Nra1 r_a in_a ra_m vss nmos_rvt l=20n nfin=2  $ 2 fins: timing device next to the node
Nra2 ra_m ta_en vss vss nmos_rvt l=20n nfin=2  $ 2 fins: mode foot, one a ring so one start never slows the other
Nrb0 r_b in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: same precharge as ring A
Nrb1 r_b in_b rb_m vss nmos_rvt l=20n nfin=2  $ 2 fins: same start device as ring A
Nrb2 rb_m ta_en vss vss nmos_rvt l=20n nfin=2  $ 2 fins: same mode foot as ring A
Nib vdd in_b vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: the six 1-fin precharge gates that in_a carries, so both inputs see one load
Cw_r_a r_a vss {wire_ff*cscale*1e-15}
Cw_ra_m ra_m vss {wire_ff*cscale*1e-15}
Cw_r_b r_b vss {wire_ff*cscale*1e-15}
Cw_rb_m rb_m vss {wire_ff*cscale*1e-15}
Rra_m ra_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
Rrb_m rb_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC

* run enables
* go is the NOR of r and the ring's own output, so each ring starts on its input and stops on its
* capture.
Nga1 ga1 r_a vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: NOR pull-up, series pair, into the 32 run-gate fins of stage 1
Nga2 go_a amp_a ga1 vdd pmos_rvt l=20n nfin=6  $ 6 fins: series pair
Nga3 go_a r_a vss vss nmos_rvt l=20n nfin=2  $ 2 fins: NOR pull-down, parks the ring while idle
Nga4 go_a amp_a vss vss nmos_rvt l=20n nfin=2  $ 2 fins: stops the ring once amp_a has left
Ngb1 gb1 r_b vdd vdd pmos_rvt l=20n nfin=6  $ same NOR as ring A
Ngb2 go_b amp_b gb1 vdd pmos_rvt l=20n nfin=6  $ same NOR as ring A
Ngb3 go_b r_b vss vss nmos_rvt l=20n nfin=2  $ same NOR as ring A
Ngb4 go_b amp_b vss vss nmos_rvt l=20n nfin=2  $ stops the ring once amp_b has left
Cw_ga1 ga1 vss {wire_ff*cscale*1e-15}
Cw_go_a go_a vss {wire_ff*cscale*1e-15}
Cw_gb1 gb1 vss {wire_ff*cscale*1e-15}
Cw_go_b go_b vss {wire_ff*cscale*1e-15}

* switch
* swp falls on ring B's first n2 rise, after its start has settled. swn (84 p-enable fins) rises
* and sn (84 n-enable fins) falls over about 25 to 45 ps. Any lag between them bends the transfer,
* about 3 local-gain units a picosecond at tt, because a ring whose edge in flight is a pull-down
* then slows differently from one whose edge is a pull-up. sn is one inverter further from swp than
* swn, so swn's driver is fed through an always-on pass gate that stands in for that inverter.
* The drivers are sized for the flattest transfer at tt and ss_hot (amplifier runs in doc/failures.rst),
* which leaves sn about 1.5 ps ahead of swn at tt, because the p line ramps more slowly.
Nw0 swp in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the idle phase
Nw1 swp n2b vss vss nmos_rvt l=20n nfin=6  $ 6 fins: empties swp, the pass gate and swq within the first n2b pulse
Nt1 swp vdd swq vss nmos_rvt l=20n nfin=3  $ 3 fins: pass gate, delays swq by about the swz inverter
Nt2 swp vss swq vdd pmos_rvt l=20n nfin=3  $ 3 fins: pass gate, p half
Nw2 swn swq vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: ramps swn over 84 gate fins
Nw3 swn swq vss vss nmos_rvt l=20n nfin=2  $ 2 fins: resets swn in the idle phase
Nw4 swz swp vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: complement of swp for the sn driver
Nw5 swz swp vss vss nmos_rvt l=20n nfin=1  $ 1 fin: resets swz in the idle phase
Nw6 sn swz vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: resets sn in the idle phase
Nw7 sn swz vss vss nmos_rvt l=20n nfin=3  $ 3 fins: ramps sn over 84 gate fins
Cw_swp swp vss {wire_ff*cscale*1e-15}
Cw_swq swq vss {wire_ff*cscale*1e-15}
Cw_swn swn vss {wire_ff*cscale*1e-15}
Cw_swz swz vss {wire_ff*cscale*1e-15}
Cw_sn sn vss {wire_ff*cscale*1e-15}

* arm
* arm rises on ring B's first n3 rise once swn is up, one slow stage after n2b has fallen, and
* holds because n3b then stays high for half a slow period. The n1b rise at the switch is not
* used: n1b and n2b stall near mid-rail there, and arm_n can stop at its inverter's trip point.
* The capture below takes the next n2 rise of each ring, so gaps up to about T/4 are captured.
Nm0 arm_n in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the idle phase
Nm1 arm_n n3b am1 vss nmos_rvt l=20n nfin=2  $ 2 fins: fires on the first n3b rise after the switch
Nm3 am1 swn vss vss nmos_rvt l=20n nfin=2  $ 2 fins: armed only once the switch is up
Nm4 arm arm_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives the two capture feet
Nm5 arm arm_n vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Ndn2a vss n2a vss vss nmos_rvt l=20n nfin=6  $ 6 fins: gate load on n2a equal to the switch device on n2b
Ndn3a vss n3a vss vss nmos_rvt l=20n nfin=2  $ 2 fins: gate load on n3a equal to the arm device on n3b
Cw_arm_n arm_n vss {wire_ff*cscale*1e-15}
Cw_am1 am1 vss {wire_ff*cscale*1e-15}
Cw_arm arm vss {wire_ff*cscale*1e-15}
Ram1 am1 vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC

* capture
* fire falls when n2 rises while n3 is still high, the first time after arm. amp_a and amp_b
* drive the fine line's start and stop, which enter it through identical input stages, so both
* outputs carry one load.
Nfa0 fire_a in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the idle phase
Nfa1 fire_a n2a fa1 vss nmos_rvt l=20n nfin=2  $ 2 fins: timing device next to the node
Nfa2 fa1 n3a fa2 vss nmos_rvt l=20n nfin=2  $ 2 fins: closes the window on the n3 fall
Nfa3 fa2 arm vss vss nmos_rvt l=20n nfin=2  $ 2 fins: armed foot
Nfa4 amp_a fire_a vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: a few ps edge into the fine line's input stage and the NOR
Nfa5 amp_a fire_a vss vss nmos_rvt l=20n nfin=8  $ 8 fins: matched to the p device
Nfb0 fire_b in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: same capture as ring A
Nfb1 fire_b n2b fb1 vss nmos_rvt l=20n nfin=2  $ 2 fins: same capture as ring A
Nfb2 fb1 n3b fb2 vss nmos_rvt l=20n nfin=2  $ 2 fins: same capture as ring A
Nfb3 fb2 arm vss vss nmos_rvt l=20n nfin=2  $ 2 fins: same capture as ring A
Nfb4 amp_b fire_b vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: same output as ring A
Nfb5 amp_b fire_b vss vss nmos_rvt l=20n nfin=8  $ 8 fins: same output as ring A
Cw_fire_a fire_a vss {wire_ff*cscale*1e-15}
Cw_fa1 fa1 vss {wire_ff*cscale*1e-15}
Cw_fa2 fa2 vss {wire_ff*cscale*1e-15}
Cw_amp_a amp_a vss {wire_ff*cscale*1e-15}
Cw_fire_b fire_b vss {wire_ff*cscale*1e-15}
Cw_fb1 fb1 vss {wire_ff*cscale*1e-15}
Cw_fb2 fb2 vss {wire_ff*cscale*1e-15}
Cw_amp_b amp_b vss {wire_ff*cscale*1e-15}
Rfa2 fa2 vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
Rfb2 fb2 vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC
.ends time_amp
