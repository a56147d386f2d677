* reference and feedback edges into the TDC's input loads
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=1e-18

* SUPPLY
Vdd vdd 0 pwl(0 0 100p {vdd})
.ic v(xrx.x)={vdd/2}

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} %REF_START% 20p 20p 1.98n 4n)
Rref ref_source ref_in 200
Xrx vdd 0 ref_in ref_clk refrx
Xload vdd 0 ref_clk load_mid load_out coarse_line_buf
Cref ref_clk 0 1f

* FEEDBACK
* The coarse line's stop input is a 3-fin inverter.
Vfb fb_source 0 pulse(0 {vdd} %FB_START% 20p 20p 300p 4n)
Rfb fb_source fb_clk 200
Nfp fb_mid fb_clk vdd vdd pmos_rvt l=20n nfin=3
Nfn fb_mid fb_clk 0 0 nmos_rvt l=20n nfin=3
Cfb fb_clk 0 1f
Cw_fb_mid fb_mid 0 {wire_ff*cscale*1e-15}

.tran 1p %STOP% 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ref_source) v(ref_clk) v(fb_source) v(fb_clk)
.endc
.end
