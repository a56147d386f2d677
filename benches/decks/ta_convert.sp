* time amplifier conversions from a replica of the coarse line's output stage into the fine line's input tapers
.include %HEADER%
.include %NETLIST%
%CELLS%
.options method=trap chgtol=1e-18

* SUPPLY
* A supply ramp replaces the operating point, which the precharged nodes leave undefined.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vta ta_en 0 pwl(0 0 100p {vdd})

* RESIDUE SOURCES
Va source_a 0 pwl(%PWL_A%)
Ra source_a za 200
Vb source_b 0 pwl(%PWL_B%)
Rb source_b zb 200
Cw_za za 0 {wire_ff*cscale*1e-15}
Cw_zb zb 0 {wire_ff*cscale*1e-15}

* OUTPUT STAGE REPLICA
Nao1 res_a za vdd vdd pmos_rvt l=20n nfin=4 %DRIVER_A_P%
Nao2 res_a za 0 0 nmos_rvt l=20n nfin=4 %DRIVER_A_N%
Nbo1 res_b zb vdd vdd pmos_rvt l=20n nfin=4 %DRIVER_B_P%
Nbo2 res_b zb 0 0 nmos_rvt l=20n nfin=4 %DRIVER_B_N%
Cw_res_a res_a 0 {wire_ff*cscale*1e-15}
Cw_res_b res_b 0 {wire_ff*cscale*1e-15}

* AMPLIFIER AND FINE LINE INPUTS
Xta vdd 0 ta_en res_a res_b amp_a amp_b %AMPLIFIER%
Xfl vdd 0 amp_a amp_b %LOAD%

.tran 1p %STOP% 0 %STEP% uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(res_a) v(res_b) v(amp_a) v(amp_b) v(xta.n1a) v(xta.n2a) v(xta.n1b) v(xta.n2b) v(xta.sn) v(xta.swn) v(xta.arm) v(xta.go_a) v(xta.go_b)
.endc
.end
