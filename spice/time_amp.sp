* UNIT CELLS
* A NAND2-style pull-down with its pull-up gated in series. A plain NAND2 with its enable low
* would drive the shared stage node high against the running cell, so the switched cells
* tri-state instead. The stack nodes are shared diffusion inside the cell and carry no wire.
.subckt time_amp_unit vdd vss in out en en_n
Np1 out en_n pm vdd pmos_rvt l=20n nfin=2  $ 2 fins: always-on cell, sets the slow ring alone
Np2 pm in vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: same as the enable device above it
Nn1 out en nm vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p side
Nn2 nm in vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p side
.ends time_amp_unit

* The running cells' stack nodes swing with the stage, so the fast ring carries seven more of
* them than the slow one. Switched cells of twice the unit's fins bring the period ratio back
* to 8 (8.15 at tt in a bare ring, 8.30 with doubled wires).
.subckt time_amp_switched vdd vss in out en en_n
Np1 out en_n pm vdd pmos_rvt l=20n nfin=4  $ 4 fins: twice the unit, see above
Np2 pm in vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: twice the unit
Nn1 out en nm vss nmos_rvt l=20n nfin=4  $ 4 fins: twice the unit
Nn2 nm in vss vss nmos_rvt l=20n nfin=4  $ 4 fins: twice the unit
.ends time_amp_switched

* TIME AMPLIFIER
.subckt time_amp vdd vss ta_en in_a in_b amp_a amp_b

* ring A
Xca10 vdd vss n3a n1a go_a vss time_amp_unit
Xca11 vdd vss n3a n1a en1_a swn time_amp_switched
Xca12 vdd vss n3a n1a en1_a swn time_amp_switched
Xca13 vdd vss n3a n1a en1_a swn time_amp_switched
Xca14 vdd vss n3a n1a en1_a swn time_amp_switched
Xca15 vdd vss n3a n1a en1_a swn time_amp_switched
Xca16 vdd vss n3a n1a en1_a swn time_amp_switched
Xca17 vdd vss n3a n1a en1_a swn time_amp_switched
Xca20 vdd vss n1a n2a vdd vss time_amp_unit
Xca21 vdd vss n1a n2a sw swn time_amp_switched
Xca22 vdd vss n1a n2a sw swn time_amp_switched
Xca23 vdd vss n1a n2a sw swn time_amp_switched
Xca24 vdd vss n1a n2a sw swn time_amp_switched
Xca25 vdd vss n1a n2a sw swn time_amp_switched
Xca26 vdd vss n1a n2a sw swn time_amp_switched
Xca27 vdd vss n1a n2a sw swn time_amp_switched
Xca30 vdd vss n2a n3a vdd vss time_amp_unit
Xca31 vdd vss n2a n3a sw swn time_amp_switched
Xca32 vdd vss n2a n3a sw swn time_amp_switched
Xca33 vdd vss n2a n3a sw swn time_amp_switched
Xca34 vdd vss n2a n3a sw swn time_amp_switched
Xca35 vdd vss n2a n3a sw swn time_amp_switched
Xca36 vdd vss n2a n3a sw swn time_amp_switched
Xca37 vdd vss n2a n3a sw swn time_amp_switched
Nra n1a go_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: holds the stopped ring at n1 high; the stage-1 pull-downs are off
Cw_n1a n1a vss {wire_ff*cscale*1e-15}
Cw_n2a n2a vss {wire_ff*cscale*1e-15}
Cw_n3a n3a vss {wire_ff*cscale*1e-15}

* ring B
Xcb10 vdd vss n3b n1b go_b vss time_amp_unit
Xcb11 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb12 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb13 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb14 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb15 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb16 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb17 vdd vss n3b n1b en1_b swn time_amp_switched
Xcb20 vdd vss n1b n2b vdd vss time_amp_unit
Xcb21 vdd vss n1b n2b sw swn time_amp_switched
Xcb22 vdd vss n1b n2b sw swn time_amp_switched
Xcb23 vdd vss n1b n2b sw swn time_amp_switched
Xcb24 vdd vss n1b n2b sw swn time_amp_switched
Xcb25 vdd vss n1b n2b sw swn time_amp_switched
Xcb26 vdd vss n1b n2b sw swn time_amp_switched
Xcb27 vdd vss n1b n2b sw swn time_amp_switched
Xcb30 vdd vss n2b n3b vdd vss time_amp_unit
Xcb31 vdd vss n2b n3b sw swn time_amp_switched
Xcb32 vdd vss n2b n3b sw swn time_amp_switched
Xcb33 vdd vss n2b n3b sw swn time_amp_switched
Xcb34 vdd vss n2b n3b sw swn time_amp_switched
Xcb35 vdd vss n2b n3b sw swn time_amp_switched
Xcb36 vdd vss n2b n3b sw swn time_amp_switched
Xcb37 vdd vss n2b n3b sw swn time_amp_switched
Nrb n1b go_b vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: holds the stopped ring at n1 high; the stage-1 pull-downs are off
Cw_n1b n1b vss {wire_ff*cscale*1e-15}
Cw_n2b n2b vss {wire_ff*cscale*1e-15}
Cw_n3b n3b vss {wire_ff*cscale*1e-15}

* ring starts
* Each ring runs from its input's rising edge until amp_b. Ring B's path also needs in_a, so a
* stop that comes first gives a zero residue; ring A's path has a matching on device.
Nsa0 ra_n in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge while in_a is low
Nsa1 ra_n in_a ra_m vss nmos_rvt l=20n nfin=2  $ 2 fins: timing device next to the node, fast start
Nsa2 ra_m vdd st_m vss nmos_rvt l=20n nfin=2  $ 2 fins: always on, matches ring B's in_a device
Nsb0 rb_n in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: same precharge as ring A
Nsb1 rb_n in_b rb_m vss nmos_rvt l=20n nfin=2  $ 2 fins: same start path as ring A
Nsb2 rb_m in_a st_m vss nmos_rvt l=20n nfin=2  $ 2 fins: ring B waits for in_a
Nst st_m ta_en vss vss nmos_rvt l=20n nfin=16  $ 16 fins: shared mode foot, off in fallback; wide so one start does not slow the other
Nga1 go_a1 ra_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NOR of start and done, drives one cell and the reset
Nga2 go_a amp_b go_a1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: series pair of the NOR
Nga3 go_a ra_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Nga4 go_a amp_b vss vss nmos_rvt l=20n nfin=1  $ 1 fin: stops the ring once amp_b has left
Nea1 en1_a go_a sw vss nmos_rvt l=20n nfin=2  $ 2 fins: pass gate, stage 1 follows the common ramp on sw within ~2 ps
Nea2 en1_a ra_n sw vdd pmos_rvt l=20n nfin=2  $ 2 fins: p half of the pass gate, passes the high level
Nea3 en1_a ra_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: holds the stage-1 enable low while idle
Ngb1 go_b1 rb_n vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: NOR of start and done, drives one cell and the reset
Ngb2 go_b amp_b go_b1 vdd pmos_rvt l=20n nfin=2  $ 2 fins: series pair of the NOR
Ngb3 go_b rb_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: NOR pull-down
Ngb4 go_b amp_b vss vss nmos_rvt l=20n nfin=1  $ 1 fin: stops the ring once amp_b has left
Neb1 en1_b go_b sw vss nmos_rvt l=20n nfin=2  $ 2 fins: same pass gate as ring A
Neb2 en1_b rb_n sw vdd pmos_rvt l=20n nfin=2  $ 2 fins: same pass gate as ring A
Neb3 en1_b rb_n vss vss nmos_rvt l=20n nfin=1  $ 1 fin: holds the stage-1 enable low while idle
Cw_ra_n ra_n vss {wire_ff*cscale*1e-15}
Cw_ra_m ra_m vss {wire_ff*cscale*1e-15}
Cw_rb_n rb_n vss {wire_ff*cscale*1e-15}
Cw_rb_m rb_m vss {wire_ff*cscale*1e-15}
Cw_st_m st_m vss {wire_ff*cscale*1e-15}
Cw_go_a go_a vss {wire_ff*cscale*1e-15}
Cw_go_a1 go_a1 vss {wire_ff*cscale*1e-15}
Cw_go_b go_b vss {wire_ff*cscale*1e-15}
Cw_go_b1 go_b1 vss {wire_ff*cscale*1e-15}
Cw_en1_a en1_a vss {wire_ff*cscale*1e-15}
Cw_en1_b en1_b vss {wire_ff*cscale*1e-15}
Cinb in_b vss {0.72*cscale*1e-15}  $ 16 gate fins at 0.045 fF: in_b sees in_a's load, so both arrive with the same edge
Rrbm rb_m vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC

* switch
* Both rings are slowed by one common ramp of about 200 ps, several fast periods long, rather
* than by a step. A step lands on each ring at a different point of its cycle and keeps only
* part of the phase difference; over a slow ramp both rings follow the same frequency and keep it.
* The 80 fF on sw and swn is there for the same reason: a weakly driven enable lets each ring
* pull the other's phase.
Nw0 swp in_a vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: precharge during the idle half period
Nw1 swp n2b swm vss nmos_rvt l=20n nfin=2  $ 2 fins: discharges two small inverter gates in ~3 ps
Nw2 swm in_a vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched; no fight with the precharge
Cwd n2a vss {0.09*cscale*1e-15}  $ 2 gate fins at 0.045 fF: gives ring A's n2 the detector load of ring B
Nw3 swx swp vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives the 16-fin ramp driver of sw; its speed is irrelevant against the ramp
Nw4 swx swp vss vss nmos_rvt l=20n nfin=2  $ 2 fins: matched to the p device
Nw5 swn swp vdd vdd pmos_rvt l=20n nfin=12  $ 12 fins: ramps swn over ~200 ps (10-90%) into 80 fF and 168 gate fins
Nw6 swn swp vss vss nmos_rvt l=20n nfin=2  $ 2 fins: resets swn within the idle half period
Nw7 sw swx vdd vdd pmos_rvt l=20n nfin=8  $ 8 fins: resets sw and holds it while the pass gates charge the stage-1 enables
Nw8 sw swx vss vss nmos_rvt l=20n nfin=8  $ 8 fins: ramps sw over ~220 ps (10-90%) into 80 fF and 168 gate fins, like swn
Cw_swp swp vss {wire_ff*cscale*1e-15}
Cw_swm swm vss {wire_ff*cscale*1e-15}
Cw_swx swx vss {wire_ff*cscale*1e-15}
Cw_swn swn vss {wire_ff*cscale*1e-15}
Cw_sw sw vss {wire_ff*cscale*1e-15}
Csw sw vss {80*cscale*1e-15}  $ 80 fF: sets the ramp and swamps the rings' kicks on the common enable
Cswn swn vss {80*cscale*1e-15}  $ 80 fF: same as on sw
Nw9 arm sw vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: weak against the 4-fin n device, so arm rises late in the ramp of sw
Nw10 arm sw vss vss nmos_rvt l=20n nfin=4  $ 4 fins: low trip point, see above
Cw_arm arm vss {wire_ff*cscale*1e-15}
Rswm swm vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack node at DC

* capture
* Once arm is high, the first time n3 and n2 are both high marks an n2 rise taken in the slow
* mode; ring A reaches it first by about 8 times the input gap.
Nfa0 fire_a in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge while in_a is low
Nfa1 fire_a n2a fire_a1 vss nmos_rvt l=20n nfin=2  $ 2 fins: timing device next to the node
Nfa2 fire_a1 n3a fire_a2 vss nmos_rvt l=20n nfin=2  $ 2 fins: window device
Nfa3 fire_a2 arm vss vss nmos_rvt l=20n nfin=2  $ 2 fins: armed once both rings run slow
Nfa4 amp_a fire_a vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: amp_b clocks 8 fine arbiters (40 fins); amp_a matched
Nfa5 amp_a fire_a vss vss nmos_rvt l=20n nfin=6  $ 6 fins: matched to the p device
Cw_fire_a fire_a vss {wire_ff*cscale*1e-15}
Cw_fire_a1 fire_a1 vss {wire_ff*cscale*1e-15}
Cw_fire_a2 fire_a2 vss {wire_ff*cscale*1e-15}
Cw_amp_a amp_a vss {wire_ff*cscale*1e-15}
Rfa fire_a2 vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack at DC
Nfb0 fire_b in_a vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: precharge while in_a is low
Nfb1 fire_b n2b fire_b1 vss nmos_rvt l=20n nfin=2  $ 2 fins: timing device next to the node
Nfb2 fire_b1 n3b fire_b2 vss nmos_rvt l=20n nfin=2  $ 2 fins: window device
Nfb3 fire_b2 arm vss vss nmos_rvt l=20n nfin=2  $ 2 fins: armed once both rings run slow
Nfb4 amp_b fire_b vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: amp_b clocks 8 fine arbiters (40 fins); amp_a matched
Nfb5 amp_b fire_b vss vss nmos_rvt l=20n nfin=6  $ 6 fins: matched to the p device
Cw_fire_b fire_b vss {wire_ff*cscale*1e-15}
Cw_fire_b1 fire_b1 vss {wire_ff*cscale*1e-15}
Cw_fire_b2 fire_b2 vss {wire_ff*cscale*1e-15}
Cw_amp_b amp_b vss {wire_ff*cscale*1e-15}
Rfb fire_b2 vss {1e9*rscale}  $ 1 Gohm bleed: defines the stack at DC
.ends time_amp
