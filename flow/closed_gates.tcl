# CLOSED CLOCK GATES
# In lock the clock gates of the band search, the step calibration and the capture are closed. A
# gate's output is given a clock of 1 ms, which OpenSTA takes as its toggle rate; a case analysis
# of 0 on the gate's enable makes report_power crash.
foreach gate [get_cells -hierarchical -filter "ref_name =~ ICG*"] {
  create_clock -name [get_full_name $gate] -period 1e9 \
    [get_pins -of_objects $gate -filter "lib_pin_name == GCLK"]
}
