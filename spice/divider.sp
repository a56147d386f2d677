.subckt divider vdd vss ck div_m2 div_m1 div_m0 fb_clk

* DIVIDE BY TWO
Np_half1 half_pu half_fb vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: two-high stack must pull up within half a 15 GHz cycle
Np_half2 half_pre ck half_pu vdd pmos_rvt l=20n nfin=4  $ clock side of the stack, same as its partner
Nn_half3 half_pre half_fb vss vss nmos_rvt l=20n nfin=2  $ single pull-down, half the stack's fins
Np_half4 half_eval ck vdd vdd pmos_rvt l=20n nfin=2  $ precharge only, has the whole low phase
Nn_half5 half_eval half_pre half_ev vss nmos_rvt l=20n nfin=3  $ 3 fins: evaluates early in the high phase
Nn_half6 half_ev ck vss vss nmos_rvt l=20n nfin=3  $ clock foot of the evaluate stack
Np_half7 half_q half_eval vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: drives the clock buffer
Nn_half8 half_q ck half_hold vss nmos_rvt l=20n nfin=3  $ clock side of the output stack
Nn_half9 half_hold half_eval vss vss nmos_rvt l=20n nfin=3  $ matches the clock side
Np_halfbuf half half_q vdd vdd pmos_rvt l=20n nfin=4  $ 4 fins: clocks both flip-flops of the first cell
Nn_halfbuf half half_q vss vss nmos_rvt l=20n nfin=4  $ 4 fins: clocks both flip-flops of the first cell
Np_halffb half_fb half vdd vdd pmos_rvt l=20n nfin=2  $ feedback through the buffer: data moves only after the clock is high
Nn_halffb half_fb half vss vss nmos_rvt l=20n nfin=2  $ feedback through the buffer: data moves only after the clock is high

* PROGRAM LATCH
* A cell reads its program bit only at clock edges inside its modulus pulse, and the mod0 and mod1
* pulses lie inside the mod2 pulse. The bits pass while mod2 is low and are held while it is high, so
* a div_m change lands whole on one count cycle (V10).
Np_latch1 latch_open mod2 vdd vdd pmos_rvt l=20n nfin=1  $ minimum: one more gate on the dynamic mod2 node
Nn_latch1 latch_open mod2 vss vss nmos_rvt l=20n nfin=1  $ minimum: one more gate on the dynamic mod2 node
Np_latch2 latch_shut latch_open vdd vdd pmos_rvt l=20n nfin=2  $ static copy of mod2 for the pass gates
Nn_latch2 latch_shut latch_open vss vss nmos_rvt l=20n nfin=2  $ static copy of mod2 for the pass gates
Nn_pass0 div_m0 latch_open prog0 vss nmos_rvt l=20n nfin=1  $ pass gate: open while mod2 is low
Np_pass0 div_m0 latch_shut prog0 vdd pmos_rvt l=20n nfin=1  $ pass gate: full swing with the n device
Nn_pass1 div_m1 latch_open prog1 vss nmos_rvt l=20n nfin=1  $ pass gate: open while mod2 is low
Np_pass1 div_m1 latch_shut prog1 vdd pmos_rvt l=20n nfin=1  $ pass gate: full swing with the n device
Nn_pass2 div_m2 latch_open prog2 vss nmos_rvt l=20n nfin=1  $ pass gate: open while mod2 is low
Np_pass2 div_m2 latch_shut prog2 vdd pmos_rvt l=20n nfin=1  $ pass gate: full swing with the n device

* CELL 0 NEXT COUNT
* Two gates between the count node and its flip-flop: the data must not move until the clock is
* fully high, or the stage-1 stack dumps charge onto the held node and the count flips at ss_hot
Np_next0a next0_pu out0 vdd vdd pmos_rvt l=20n nfin=2  $ toggle term of the and-or-invert
Np_next0b next0_bar mod0 next0_pu vdd pmos_rvt l=20n nfin=2  $ swallow term, parallel with the program bit
Np_next0c next0_bar prog0 next0_pu vdd pmos_rvt l=20n nfin=2  $ program bit, parallel with the swallow term
Nn_next0a next0_bar out0 vss vss nmos_rvt l=20n nfin=2  $ toggle term
Nn_next0b next0_bar mod0 next0_pd vss nmos_rvt l=20n nfin=2  $ swallow term in series with the program bit
Nn_next0c next0_pd prog0 vss vss nmos_rvt l=20n nfin=2  $ program bit
Np_next0d next0 next0_bar vdd vdd pmos_rvt l=20n nfin=2  $ restores polarity and adds the delay
Nn_next0d next0 next0_bar vss vss nmos_rvt l=20n nfin=2  $ restores polarity and adds the delay

* CELL 0 COUNT FLIP-FLOP
Np_out0a out0_pu next0 vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: two-high stack; first cell runs at up to 7.5 GHz
Np_out0b out0_pre half out0_pu vdd pmos_rvt l=20n nfin=3  $ clock at the output end of the stack
Nn_out0c out0_pre next0 vss vss nmos_rvt l=20n nfin=2  $ single pull-down
Np_out0e out0_eval half vdd vdd pmos_rvt l=20n nfin=2  $ precharge
Nn_out0f out0_eval out0_pre out0_ev vss nmos_rvt l=20n nfin=3  $ evaluate stack, one fin up on the clock-gated pair
Nn_out0g out0_ev half vss vss nmos_rvt l=20n nfin=3  $ clock foot of the evaluate stack
Np_out0h out0 out0_eval vdd vdd pmos_rvt l=20n nfin=3  $ output also drives the next-count gate and clock buffer
Nn_out0i out0 half out0_hold vss nmos_rvt l=20n nfin=3  $ clock side of the output stack
Nn_out0j out0_hold out0_eval vss vss nmos_rvt l=20n nfin=3  $ matches the clock side

* CELL 0 CLOCK BUFFER
* The count node floats while its own clock is low; buffered, so the next cell's clock load cannot disturb it
Np_clk1a clk1_pre out0 vdd vdd pmos_rvt l=20n nfin=1  $ minimum: light load on the dynamic count node
Nn_clk1a clk1_pre out0 vss vss nmos_rvt l=20n nfin=1  $ minimum: light load on the dynamic count node
Np_clk1b clk1 clk1_pre vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: sharp edge into the next cell's clock gates
Nn_clk1b clk1 clk1_pre vss vss nmos_rvt l=20n nfin=3  $ 3 fins: sharp edge into the next cell's clock gates

* CELL 0 MODULUS FLIP-FLOP
Np_mod0na mod0_in mod1 vdd vdd pmos_rvt l=20n nfin=2  $ modulus from the next cell, has a whole input cycle
Np_mod0nb mod0_in out0 vdd vdd pmos_rvt l=20n nfin=2  $ own count state
Nn_mod0na mod0_in mod1 mod0_nd vss nmos_rvt l=20n nfin=3  $ series pair, one fin up
Nn_mod0nb mod0_nd out0 vss vss nmos_rvt l=20n nfin=3  $ series pair, one fin up
Np_mod0a mod0_pu mod0_in vdd vdd pmos_rvt l=20n nfin=3  $ two-high stack
Np_mod0b mod0_pre half mod0_pu vdd pmos_rvt l=20n nfin=3  $ clock side of the stack
Nn_mod0c mod0_pre mod0_in vss vss nmos_rvt l=20n nfin=2  $ single pull-down
Np_mod0d mod0_eval half vdd vdd pmos_rvt l=20n nfin=2  $ precharge
Nn_mod0e mod0_eval mod0_pre mod0_ev vss nmos_rvt l=20n nfin=3  $ evaluate stack
Nn_mod0f mod0_ev half vss vss nmos_rvt l=20n nfin=3  $ clock foot of the evaluate stack
Np_mod0g mod0 mod0_eval vdd vdd pmos_rvt l=20n nfin=3  $ drives the output buffer
Nn_mod0h mod0 half mod0_hold vss nmos_rvt l=20n nfin=3  $ clock side of the output stack
Nn_mod0i mod0_hold mod0_eval vss vss nmos_rvt l=20n nfin=3  $ matches the clock side

* CELL 1 NEXT COUNT
Np_next1a next1_pu out1 vdd vdd pmos_rvt l=20n nfin=1  $ toggle term of the and-or-invert
Np_next1b next1_bar mod1 next1_pu vdd pmos_rvt l=20n nfin=1  $ swallow term, parallel with the program bit
Np_next1c next1_bar prog1 next1_pu vdd pmos_rvt l=20n nfin=1  $ program bit, parallel with the swallow term
Nn_next1a next1_bar out1 vss vss nmos_rvt l=20n nfin=1  $ toggle term
Nn_next1b next1_bar mod1 next1_pd vss nmos_rvt l=20n nfin=1  $ swallow term in series with the program bit
Nn_next1c next1_pd prog1 vss vss nmos_rvt l=20n nfin=1  $ program bit
Np_next1d next1 next1_bar vdd vdd pmos_rvt l=20n nfin=1  $ restores polarity and adds the delay
Nn_next1d next1 next1_bar vss vss nmos_rvt l=20n nfin=1  $ restores polarity and adds the delay

* CELL 1 COUNT FLIP-FLOP
Np_out1a out1_pu next1 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: two-high stack; slower cell, minimum size
Np_out1b out1_pre clk1 out1_pu vdd pmos_rvt l=20n nfin=2  $ clock at the output end of the stack
Nn_out1c out1_pre next1 vss vss nmos_rvt l=20n nfin=1  $ single pull-down
Np_out1e out1_eval clk1 vdd vdd pmos_rvt l=20n nfin=1  $ precharge
Nn_out1f out1_eval out1_pre out1_ev vss nmos_rvt l=20n nfin=2  $ evaluate stack, one fin up on the clock-gated pair
Nn_out1g out1_ev clk1 vss vss nmos_rvt l=20n nfin=2  $ clock foot of the evaluate stack
Np_out1h out1 out1_eval vdd vdd pmos_rvt l=20n nfin=2  $ output also drives the next-count gate and clock buffer
Nn_out1i out1 clk1 out1_hold vss nmos_rvt l=20n nfin=2  $ clock side of the output stack
Nn_out1j out1_hold out1_eval vss vss nmos_rvt l=20n nfin=2  $ matches the clock side

* CELL 1 CLOCK BUFFER
* The count node floats while its own clock is low; buffered, so the next cell's clock load cannot disturb it
Np_clk2a clk2_pre out1 vdd vdd pmos_rvt l=20n nfin=1  $ minimum: light load on the dynamic count node
Nn_clk2a clk2_pre out1 vss vss nmos_rvt l=20n nfin=1  $ minimum: light load on the dynamic count node
Np_clk2b clk2 clk2_pre vdd vdd pmos_rvt l=20n nfin=3  $ 3 fins: sharp edge into the next cell's clock gates
Nn_clk2b clk2 clk2_pre vss vss nmos_rvt l=20n nfin=3  $ 3 fins: sharp edge into the next cell's clock gates

* CELL 1 MODULUS FLIP-FLOP
Np_mod1na mod1_in mod2 vdd vdd pmos_rvt l=20n nfin=1  $ modulus from the next cell, has a whole input cycle
Np_mod1nb mod1_in out1 vdd vdd pmos_rvt l=20n nfin=1  $ own count state
Nn_mod1na mod1_in mod2 mod1_nd vss nmos_rvt l=20n nfin=2  $ series pair, one fin up
Nn_mod1nb mod1_nd out1 vss vss nmos_rvt l=20n nfin=2  $ series pair, one fin up
Np_mod1a mod1_pu mod1_in vdd vdd pmos_rvt l=20n nfin=2  $ two-high stack
Np_mod1b mod1_pre clk1 mod1_pu vdd pmos_rvt l=20n nfin=2  $ clock side of the stack
Nn_mod1c mod1_pre mod1_in vss vss nmos_rvt l=20n nfin=1  $ single pull-down
Np_mod1d mod1_eval clk1 vdd vdd pmos_rvt l=20n nfin=1  $ precharge
Nn_mod1e mod1_eval mod1_pre mod1_ev vss nmos_rvt l=20n nfin=2  $ evaluate stack
Nn_mod1f mod1_ev clk1 vss vss nmos_rvt l=20n nfin=2  $ clock foot of the evaluate stack
Np_mod1g mod1 mod1_eval vdd vdd pmos_rvt l=20n nfin=2  $ modulus to the previous cell
Nn_mod1h mod1 clk1 mod1_hold vss nmos_rvt l=20n nfin=2  $ clock side of the output stack
Nn_mod1i mod1_hold mod1_eval vss vss nmos_rvt l=20n nfin=2  $ matches the clock side

* CELL 2 NEXT COUNT
Np_next2a next2_pu out2 vdd vdd pmos_rvt l=20n nfin=1  $ toggle term of the and-or-invert
Np_next2b next2_bar mod2 next2_pu vdd pmos_rvt l=20n nfin=1  $ swallow term, parallel with the program bit
Np_next2c next2_bar prog2 next2_pu vdd pmos_rvt l=20n nfin=1  $ program bit, parallel with the swallow term
Nn_next2a next2_bar out2 vss vss nmos_rvt l=20n nfin=1  $ toggle term
Nn_next2b next2_bar mod2 next2_pd vss nmos_rvt l=20n nfin=1  $ swallow term in series with the program bit
Nn_next2c next2_pd prog2 vss vss nmos_rvt l=20n nfin=1  $ program bit
Np_next2d next2 next2_bar vdd vdd pmos_rvt l=20n nfin=1  $ restores polarity and adds the delay
Nn_next2d next2 next2_bar vss vss nmos_rvt l=20n nfin=1  $ restores polarity and adds the delay

* CELL 2 COUNT FLIP-FLOP
Np_out2a out2_pu next2 vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: two-high stack; slower cell, minimum size
Np_out2b out2_pre clk2 out2_pu vdd pmos_rvt l=20n nfin=2  $ clock at the output end of the stack
Nn_out2c out2_pre next2 vss vss nmos_rvt l=20n nfin=1  $ single pull-down
Np_out2e out2_eval clk2 vdd vdd pmos_rvt l=20n nfin=1  $ precharge
Nn_out2f out2_eval out2_pre out2_ev vss nmos_rvt l=20n nfin=2  $ evaluate stack, one fin up on the clock-gated pair
Nn_out2g out2_ev clk2 vss vss nmos_rvt l=20n nfin=2  $ clock foot of the evaluate stack
Np_out2h out2 out2_eval vdd vdd pmos_rvt l=20n nfin=2  $ output also drives the next-count gate and clock buffer
Nn_out2i out2 clk2 out2_hold vss nmos_rvt l=20n nfin=2  $ clock side of the output stack
Nn_out2j out2_hold out2_eval vss vss nmos_rvt l=20n nfin=2  $ matches the clock side

* CELL 2 MODULUS FLIP-FLOP
Np_mod2na mod2_in out2 vdd vdd pmos_rvt l=20n nfin=1  $ last cell: modulus input tied active, so only the count state
Nn_mod2na mod2_in out2 vss vss nmos_rvt l=20n nfin=1  $ last cell: slowest clock, minimum size
Np_mod2a mod2_pu mod2_in vdd vdd pmos_rvt l=20n nfin=2  $ two-high stack
Np_mod2b mod2_pre clk2 mod2_pu vdd pmos_rvt l=20n nfin=2  $ clock side of the stack
Nn_mod2c mod2_pre mod2_in vss vss nmos_rvt l=20n nfin=1  $ single pull-down
Np_mod2d mod2_eval clk2 vdd vdd pmos_rvt l=20n nfin=1  $ precharge
Nn_mod2e mod2_eval mod2_pre mod2_ev vss nmos_rvt l=20n nfin=2  $ evaluate stack
Nn_mod2f mod2_ev clk2 vss vss nmos_rvt l=20n nfin=2  $ clock foot of the evaluate stack
Np_mod2g mod2 mod2_eval vdd vdd pmos_rvt l=20n nfin=2  $ modulus to the previous cell
Nn_mod2h mod2 clk2 mod2_hold vss nmos_rvt l=20n nfin=2  $ clock side of the output stack
Nn_mod2i mod2_hold mod2_eval vss vss nmos_rvt l=20n nfin=2  $ matches the clock side

* OUTPUT BUFFER
Np_fb1 fb_pre mod0 vdd vdd pmos_rvt l=20n nfin=2  $ small: dynamic modulus node stays lightly loaded
Nn_fb1 fb_pre mod0 vss vss nmos_rvt l=20n nfin=2  $ small: dynamic modulus node stays lightly loaded
Np_fb2 fb_clk fb_pre vdd vdd pmos_rvt l=20n nfin=6  $ 6 fins: drives the coarse line stop and the logic
Nn_fb2 fb_clk fb_pre vss vss nmos_rvt l=20n nfin=6  $ 6 fins: drives the coarse line stop and the logic

* WIRES
Cw_latch_open latch_open vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_latch_shut latch_shut vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_prog0 prog0 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_prog1 prog1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_prog2 prog2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_pu half_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_pre half_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_eval half_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_ev half_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_q half_q vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_hold half_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half half vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_half_fb half_fb vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next0_pu next0_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next0_bar next0_bar vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next0_pd next0_pd vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next0 next0 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_clk1_pre clk1_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_clk1 clk1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0_pu out0_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0_pre out0_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0_eval out0_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0_ev out0_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0 out0 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out0_hold out0_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_in mod0_in vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_nd mod0_nd vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_pu mod0_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_pre mod0_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_eval mod0_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_ev mod0_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0 mod0 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod0_hold mod0_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next1_pu next1_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next1_bar next1_bar vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next1_pd next1_pd vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next1 next1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_clk2_pre clk2_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_clk2 clk2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1_pu out1_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1_pre out1_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1_eval out1_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1_ev out1_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1 out1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out1_hold out1_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_in mod1_in vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_nd mod1_nd vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_pu mod1_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_pre mod1_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_eval mod1_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_ev mod1_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1 mod1 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod1_hold mod1_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next2_pu next2_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next2_bar next2_bar vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next2_pd next2_pd vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_next2 next2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2_pu out2_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2_pre out2_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2_eval out2_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2_ev out2_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2 out2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_out2_hold out2_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_in mod2_in vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_pu mod2_pu vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_pre mod2_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_eval mod2_eval vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_ev mod2_ev vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2 mod2 vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_mod2_hold mod2_hold vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_fb_pre fb_pre vss {wire_ff*cscale*1e-15}  $ local wire estimate
Cw_fb_clk fb_clk vss {wire_ff*cscale*1e-15}  $ local wire estimate
.ends divider
