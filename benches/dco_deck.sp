dco with outbuf and divider loads
.include {header}
.include {netlist}
.options method=trap rshunt=1e9  $ dynamic divider nodes float at dc; without a shunt the operating point fails at ff_cold

* SUPPLY AND CONTROLS
Vdd vdd 0 {{vdd}}
{controls}

* DCO AND ITS LOADS
Xdco vdd 0 {band_ports} {fine_ports} ck dco
Xbuf vdd 0 ck clk_out outbuf
Xdiv vdd 0 ck div_m2 div_m1 div_m0 fb_clk divider
Ctile clk_out 0 {{{tile_load:g}*cscale}}
Cfb fb_clk 0 {{{fb_load:g}*cscale}}  $ coarse line stop and logic input

* START-UP AND RUN
{startup}
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
run
wrdata {data_file} v(ck) v(fb_clk) v(clk_out)
.endc
.end
