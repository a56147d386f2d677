[[spec]]
name = "dco_low"
figure = "dco.fmin_ghz"
max = 4.0
unit = "GHz"
cell = "dco"

[[spec]]
name = "dco_high"
figure = "dco.fmax_ghz"
min = 6.0
unit = "GHz"
cell = "dco"

[[spec]]
name = "dco_overlap"
figure = "dco.overlap_min_lsb"
min = 1
unit = "LSB"
cell = "dco"

[[spec]]
name = "dco_low_wire2x"
figure = "dco.fmin_ghz"
max = 4.0
unit = "GHz"
cell = "dco"
at = { wire_ff = 0.30 }
corners = ["ff_cold"]
stretch = true

[[spec]]
name = "fine_step"
figure = "tdc.fine_step_ps"
max = 2.0
unit = "ps"
cell = "fine_line"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
cell = "dco"
corners = ["tt"]
