current_design pll_top

# Times in ps, loads in fF (ASAP7 libraries).

# CLOCKS
set period 4000.0
create_clock -name ref_clk -period $period [get_ports ref_clk]

# fb_clk is timed at its fastest. During the band search it is the DCO divided by 16 and can sit
# anywhere in the DCO's range, up to 11.78 GHz at ff_cold (dco bench), 736 MHz; in lock it runs at
# 250 MHz. OpenROAD's clock tree synthesis takes one clock per net, so a second clock on the port is
# not used, and the crossings below are bounded by their in-lock budgets instead.
set search_period 1350.0
create_clock -name fb_clk -period $search_period [get_ports fb_clk]

set jitter 20.0
set_clock_uncertainty $jitter [all_clocks]
set_clock_transition 20.0 [all_clocks]

# CROSSINGS
# In lock the fb_clk edge sits 0 to 8 coarse steps of at most 13 ps after ref_clk. The band, word
# and div_m words leave on the falling ref_clk edge and fb_clk takes them directly. The logic keeps
# that direct path only while the fb_clk edge lies between the rising edge and the next falling
# one, or at most a few cycles' slip before the rising edge, so the falling-edge words get a
# bound well under half a period: an edge as far as 0.75 ns ahead of the rising edge then still
# finds them settled. The testbench's crossing model mixes old and new bits over the same bound.
# The applied code goes back to tdc_cal half a period after fb_clk loads it, which is used in lock
# only and gets half a period less the coarse range and the jitter.
set fb_range 104.0
set direct_budget 1200.0
set half_budget [expr {$period / 2 - $fb_range - $jitter}]
set_max_delay $direct_budget -fall_from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay $half_budget -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_min_delay 0.0 -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_min_delay 0.0 -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# Out of lock the words cross through a toggle handshake. The offered words hold still from the
# offer until the fb_clk side takes them, at least two fb_clk edges after the toggle, so their own
# bound is one fb_clk period. The toggles and the mode enter the other domain through two flops.
set_max_delay $search_period -from [get_cells {*_offered*}] -to [get_clocks fb_clk]

# After a late slip the handshake takes over through a copy of the mode on the rising ref_clk
# edge, which changes while the fb_clk edge sits near the falling edge. It gets the direct bound.
set_max_delay $direct_budget -from [get_cells {wrap_rise*}] -to [get_clocks fb_clk]

# The register bank on the rising ref_clk edge reaches the fb_clk registers only through the idle
# selection. It acts before lock, while fb_clk runs with no phase relation to ref_clk, so these
# paths are false. The read port, also on the rising edge, goes only to the ports.
set_false_path -from [get_cells {u_regs.*}] -to [get_clocks fb_clk]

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
set_output_delay -clock ref_clk -max $port_budget [get_ports {reg_rdata[*] locked cal_fail ta_en}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*] locked cal_fail ta_en}]

# RESET
# rst_n only clears the two synchronisers, one per clock domain, asynchronously. Their release is
# timed as recovery inside each domain, so the port itself has no timed path.
set_false_path -from [get_ports rst_n]

# DIVIDER AND DCO WORDS
# div_m must reach the divider within 8 top-code DCO periods of fb_clk (680 ps at ff_cold),
# the latest launch that the divider deck checks, and not before its earliest of 10 ps (V10).
# Band and fine get the same window, so the new code and modulus land together.
set div_m_window 680.0
set div_m_earliest 10.0
set dco_ports [get_ports {div_m[*] band[*] fine[*]}]
set_output_delay -clock fb_clk -max [expr {$search_period - $div_m_window}] $dco_ports
set_output_delay -clock fb_clk -min [expr {-$div_m_earliest}] $dco_ports

# Before the first fb_clk edge the ports show the ref_clk words through a mux, and once fb_clk
# has run they show only the fb_clk registers. No fb_clk edge samples the ref_clk words at the
# ports, so those paths are false.
set_false_path -from [get_clocks ref_clk] -to $dco_ports

# LOADS AND DRIVERS
set_load 2.0 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
