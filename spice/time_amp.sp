* UNIT CELL
* Tri-state inverter with its enable devices next to the rails. The input devices sit on the
* stage node in both modes, so the stage carries the same drains and gates whichever mode. A
* switched-off cell's stack node floats and shares charge with the stage node at each edge,
* which leaves the slow-to-fast period ratio at 7.6 to 7.9 in a bare ring (4.6 with the enables
* on the output side). The stack nodes are shared diffusion inside the cell and carry no wire.
.subckt time_amp_cell vdd vss in out en en_n
Np1 out in pm vdd pmos_rvt l=20n nfin=4  $ 4 fins: twice the enable device, so its stack node stays small against the stage node
Np2 pm en_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: smallest enable that keeps sigma(dVth) at 18 mV
Nn1 out in nm vss nmos_rvt l=20n nfin=4  $ 4 fins: matched to the p device
Nn2 nm en vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
.ends time_amp_cell

* TIME AMPLIFIER
.subckt time_amp vdd vss ta_en in_a in_b amp_a amp_b

* ring A
* Stage 1 is a NAND of n3 and go: its pull-downs wait for go, and a stopped ring parks with n1
* high. Cell 0 of every stage always runs. Cells 1-7 of stage 1 run while nx is high and swn
* low, those of stages 2 and 3 while sn is high and swn low.
Xa10 vdd vss n3a n1a go_a vss time_amp_cell
Xa11 vdd vss n3a n1a nx_a swn time_amp_cell
Xa12 vdd vss n3a n1a nx_a swn time_amp_cell
Xa13 vdd vss n3a n1a nx_a swn time_amp_cell
Xa14 vdd vss n3a n1a nx_a swn time_amp_cell
Xa15 vdd vss n3a n1a nx_a swn time_amp_cell
Xa16 vdd vss n3a n1a nx_a swn time_amp_cell
Xa17 vdd vss n3a n1a nx_a swn time_amp_cell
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
Xb10 vdd vss n3b n1b go_b vss time_amp_cell
Xb11 vdd vss n3b n1b nx_b swn time_amp_cell
Xb12 vdd vss n3b n1b nx_b swn time_amp_cell
Xb13 vdd vss n3b n1b nx_b swn time_amp_cell
Xb14 vdd vss n3b n1b nx_b swn time_amp_cell
Xb15 vdd vss n3b n1b nx_b swn time_amp_cell
Xb16 vdd vss n3b n1b nx_b swn time_amp_cell
Xb17 vdd vss n3b n1b nx_b swn time_amp_cell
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
* go is the NOR of r and the ring's own output, so each ring stops on its capture. nx is the NOR
* of r and swz: stage 1's switched pull-downs are off while the ring is idle, which parks it, and
* ramp off with the other enables once the switch has started. Both NORs share the r device.
Nga1 ga1 r_a vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: shared NOR pull-up for go and nx
Nga2 go_a amp_a ga1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: go pull-up, series pair
Nga3 go_a r_a vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Nga4 go_a amp_a vss vss nmos_rvt l=20n nfin=1  $ 1 fin: stops the ring once amp_a has left
Nxa2 nx_a swz ga1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: nx pull-up, series pair
Nxa3 nx_a swz vss vss nmos_rvt l=20n nfin=1  $ 1 fin: ramps nx down, one drive fin for 14 gate fins as on every enable line
Nxa4 nx_a r_a vss vss nmos_rvt l=20n nfin=1  $ 1 fin: holds nx low while idle
Ngb1 gb1 r_b vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: same NORs as ring A
Ngb2 go_b amp_b gb1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: same NORs as ring A
Ngb3 go_b r_b vss vss nmos_rvt l=20n nfin=1  $ 1 fin: same NORs as ring A
Ngb4 go_b amp_b vss vss nmos_rvt l=20n nfin=1  $ 1 fin: stops the ring once amp_b has left
Nxb2 nx_b swz gb1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: same NORs as ring A
Nxb3 nx_b swz vss vss nmos_rvt l=20n nfin=1  $ 1 fin: same NORs as ring A
Nxb4 nx_b r_b vss vss nmos_rvt l=20n nfin=1  $ 1 fin: same NORs as ring A
Cw_ga1 ga1 vss {wire_ff*cscale*1e-15}
Cw_go_a go_a vss {wire_ff*cscale*1e-15}
Cw_nx_a nx_a vss {wire_ff*cscale*1e-15}
Cw_gb1 gb1 vss {wire_ff*cscale*1e-15}
Cw_go_b go_b vss {wire_ff*cscale*1e-15}
Cw_nx_b nx_b vss {wire_ff*cscale*1e-15}

* switch
* swp falls on ring B's first n2 rise, after its start has settled. swn, sn and both nx lines
* then ramp over about 15 ps, each from a step through one drive fin for every 14 gate fins it
* carries, and both rings see the same lines. Note that sn and nx start one inverter after swn
* (3.5 ps at tt): while one half of the switched cells is off and the other on, a ring's edges
* are slowed by an amount that depends on where the switch lands in its cycle, which bends the
* transfer. With ideal lines from one ramp the same rings gave local gains of 7.0 to 8.5 at tt,
* and 3 ps of lag on the n side gave 6.4 to 10.3.
Nw0 swp in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge during the idle phase
Nw1 swp n2b vss vss nmos_rvt l=20n nfin=4  $ 4 fins: empties swp within the first n2b pulse, about 3 fast stage delays
Nw2 swn swp vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: ramps swn over 86 gate fins
Nw3 swn swp vss vss nmos_rvt l=20n nfin=4  $ 4 fins: resets swn in the idle phase
Nw4 swz swp vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: complement of swp for sn and both nx
Nw5 swz swp vss vss nmos_rvt l=20n nfin=1  $ 1 fin: resets swz in the idle phase
Nw6 sn swz vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: resets sn in the idle phase
Nw7 sn swz vss vss nmos_rvt l=20n nfin=4  $ 4 fins: ramps sn over 56 gate fins
Cw_swp swp vss {wire_ff*cscale*1e-15}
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
Ndn2a vss n2a vss vss nmos_rvt l=20n nfin=4  $ 4 fins: gate load on n2a equal to the switch device on n2b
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
