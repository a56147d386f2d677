current_design pll_top

# Times in ps, loads in fF (ASAP7 libraries).

# CLOCKS
set period 4000.0
create_clock -name ref_clk -period $period [get_ports ref_clk]

# In lock the fb_clk edge sits inside the coarse TDC range after ref_clk, 0 to 8 coarse steps
# of at most 13 ps. fb_clk is placed at the middle of that range, and the crossings between the
# two clocks carry half the range as extra uncertainty, which leaves paths inside one domain
# without it.
set fb_phase 52.0
create_clock -name fb_clk -period $period -waveform [list $fb_phase [expr {$fb_phase + $period / 2}]] \
    [get_ports fb_clk]

# During the band search fb_clk is the DCO divided by 16 and can sit anywhere in the DCO's range,
# up to 11.78 GHz at ff_cold (dco bench), 736 MHz. A second clock on the port times the fb_clk
# domain at that rate. It never runs with the in-lock clock, so the two are exclusive. Its
# crossings with ref_clk are asynchronous: the counter's window and epoch pass through two flops,
# the count is read six reference cycles after the window closes, and the band, code and div_m
# words change only while the counter is idle, so no count depends on them.
set search_period 1350.0
create_clock -name fb_search -period $search_period -add [get_ports fb_clk]
set_clock_groups -logically_exclusive -group [get_clocks fb_clk] -group [get_clocks fb_search]
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_search]

set jitter 20.0
set_clock_uncertainty $jitter [all_clocks]
foreach {from to} {ref_clk fb_clk fb_clk ref_clk} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] [expr {$jitter + $fb_phase}]
}
set_clock_transition 20.0 [all_clocks]

# The register bank and the ports timed on the rising ref_clk edge reach the fb_clk registers
# only through the idle selection. It acts before lock, while fb_clk runs with no phase relation
# to ref_clk, so these paths are false. The words registered on the falling
# edge are timed into fb_clk below the in-lock relation.
set_false_path -rise_from [get_clocks ref_clk] -to [get_clocks fb_clk]

# DERATE
# 5% on every cell and net delay, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TDC INPUTS
# The thermometer codes settle 1.4 ns after ref_clk rises (R12). Only the decode must land before
# the falling edge that registers D, which leaves it 0.6 ns. The multiply and the filter's clamped
# adds run from that register to the next falling edge.
set_input_delay -clock ref_clk -max 1400.0 [get_ports {therm_c[*] therm_f[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {therm_c[*] therm_f[*]}]

# REGISTER PORT
set port_budget 1000.0
set_input_delay -clock ref_clk -max $port_budget [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {reg_write reg_addr[*] reg_wdata[*]}]

# RESET
# rst_n only clears the two synchronisers, one per clock domain, asynchronously. Their release is
# timed as recovery inside each domain, so the port itself has no timed path.
set_false_path -from [get_ports rst_n]
set_output_delay -clock ref_clk -max $port_budget [get_ports {reg_rdata[*] locked cal_fail ta_en}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*] locked cal_fail ta_en}]

# DIVIDER AND DCO WORDS
# div_m must reach the divider within 8 top-code DCO periods of fb_clk (680 ps at ff_cold),
# the latest launch that the divider deck checks, and not before its earliest of 10 ps (V10).
# Band and fine get the same window, so the new code and modulus land together.
set div_m_window 680.0
set div_m_earliest 10.0
set dco_ports [get_ports {div_m[*] band[*] fine[*]}]
set_output_delay -clock fb_clk -max [expr {$period - $div_m_window}] $dco_ports
set_output_delay -clock fb_clk -min [expr {-$div_m_earliest}] $dco_ports
set_output_delay -clock fb_search -max [expr {$search_period - $div_m_window}] $dco_ports -add_delay
set_output_delay -clock fb_search -min [expr {-$div_m_earliest}] $dco_ports -add_delay

# Before the first fb_clk edge the ports show the ref_clk words through a mux, and once fb_clk
# has run they show only the fb_clk registers. No fb_clk edge samples the ref_clk words at the
# ports, so those paths are false.
set_false_path -from [get_clocks ref_clk] -to $dco_ports

# LOADS AND DRIVERS
set_load 2.0 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
