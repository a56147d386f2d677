* coarse arbiter decision time against the gap between tap and stop
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18

* Tap and stop reach the arbiter through the same buffer and the same load (the tap side carries
* dummy gates for the latch clock devices), so the gap at its inputs is the gap between the sources.
.subckt arbiter_cell vdd vss tap_source stop_source tap clk held
Rtap tap_source tap_in 200
Rstop stop_source stop_in 200
Xtap vdd vss tap_in tap_mid tap coarse_line_buf
Xstop vdd vss stop_in clk_n clk coarse_line_buf
Xtap_load vdd vss tap tap_load_mid tap_load coarse_line_buf
Xstop_load vdd vss clk stop_load_mid stop_load coarse_line_buf
Ntap_mux vss tap vss vss nmos_rvt l=20n nfin=2
Nstop_mux vss clk vss vss nmos_rvt l=20n nfin=2
Ntap_clock_n vss tap vss vss nmos_rvt l=20n nfin=2
Nmid_clock_p vdd tap_mid vdd vdd pmos_rvt l=20n nfin=2
Xarb vdd vss tap clk clk_n held open coarse_line_arb
Nheld_p vdd held vdd vdd pmos_rvt l=20n nfin=2
Nheld_n vss held vss vss nmos_rvt l=20n nfin=1
Nopen_p out open vdd vdd pmos_rvt l=20n nfin=1
Nopen_n out open vss vss nmos_rvt l=20n nfin=1
Nnor_p vdd open vdd vdd pmos_rvt l=20n nfin=2
Nnor_n vss open vss vss nmos_rvt l=20n nfin=1
Cout out vss 1f
.ends arbiter_cell

Vdd vdd 0 pwl(0 0 100p {vdd})
%CELLS%

.tran 1p 0.9n 0 0.5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% %PROBES%
.endc
.end
