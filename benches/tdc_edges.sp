* reference and feedback edges into their real loads
.include %HEADER%
.include %NETLIST%
.options method=trap
* power-up instead of an operating point; dynamic nodes leave ngspice's DC solver stuck
Vdd vdd 0 pwl(0 0 100p {vdd})
.ic v(xrx.x)={vdd/2}
Vref ref_src 0 pulse(0 {vdd} %REF_START% 20p 20p 1.98n 4n)
Rref ref_src ref_in 200
Xrx vdd 0 ref_in ref_clk refrx
Xld vdd 0 ref_clk ld_mid ld_out coarse_line_buf
Clog ref_clk 0 1f
Vfb fb_src 0 pulse(0 {vdd} %FB_START% 20p 20p 300p 4n)
Rfb fb_src fb_clk 200
Nfp fb_mid fb_clk vdd vdd pmos_rvt l=20n nfin=2
Nfn fb_mid fb_clk 0 0 nmos_rvt l=20n nfin=2
Cfb fb_mid 0 1f
.tran 1p %TSTOP% 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ref_src) v(ref_clk) v(fb_src) v(fb_clk)
.endc
.end
