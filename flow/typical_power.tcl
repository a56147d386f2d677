# POWER AT THE TYPICAL LIBRARY
# Reads the routed database with its extracted parasitics. Every signal net but the clocks
# switches 0.1 times a clock cycle.
foreach library $::env(TYPICAL_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
# In lock at 5.0 GHz fb_clk runs at the reference rate, not at the search rate it is timed at.
create_clock -name fb_clk -period 4000.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

source [file join [file dirname [info script]] closed_gates.tcl]

set_power_activity -global -activity 0.1
report_power -digits 6 > $::env(REPORTS_DIR)/typical_power.rpt
