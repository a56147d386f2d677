* two-step TDC conversions at consecutive reference cycles
.include %HEADER%
.include %NETLIST%
.options method=trap chgtol=%CHGTOL%

* SUPPLY
* A supply ramp replaces the operating point, which the precharged nodes leave undefined.
Vdd vdd 0 pwl(0 0 100p {vdd})
.ic v(xrx.x)={vdd/2}
Vta ta_en 0 pwl(0 0 100p {vdd*%TA_EN%})

* CLOCK SOURCES
Vref ref_source 0 pulse(0 {vdd} %REF_START% 20p 20p 1.98n 4n)
Rref ref_source ref_in 200
Vfb fb_source 0 pwl(%FB_PWL%)
Rfb fb_source fb_clk 200

* BLOCKS
Xrx vdd 0 ref_in ref_clk refrx
Xcl vdd 0 ref_clk fb_clk c7 c6 c5 c4 c3 c2 c1 c0 res_a res_b coarse_line
Xta vdd 0 ta_en res_a res_b amp_a amp_b time_amp
Xfl vdd 0 amp_a amp_b f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 fine_line

* LOGIC INPUTS
Cref ref_clk 0 1f
Cfb fb_clk 0 1f
Cc7 c7 0 1f
Cc6 c6 0 1f
Cc5 c5 0 1f
Cc4 c4 0 1f
Cc3 c3 0 1f
Cc2 c2 0 1f
Cc1 c1 0 1f
Cc0 c0 0 1f
Cf9 f9 0 1f
Cf8 f8 0 1f
Cf7 f7 0 1f
Cf6 f6 0 1f
Cf5 f5 0 1f
Cf4 f4 0 1f
Cf3 f3 0 1f
Cf2 f2 0 1f
Cf1 f1 0 1f
Cf0 f0 0 1f

.tran 1p %STOP% 0 %STEP% uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata %DATA% v(ref_clk) v(fb_clk) v(res_a) v(res_b) v(amp_a) v(amp_b) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(f9) v(f8) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
.endc
.end
