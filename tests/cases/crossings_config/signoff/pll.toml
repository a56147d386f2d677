include = "signoff/pll.limits.toml"

[[spec]]
name = "refrx_delay"
figure = "refrx.refrx_delay_ps"
max = 40
unit = "ps"
cell = "refrx"

[[spec]]
name = "tdc_monotonic"
figure = "tdc.monotonic"
min = 1
cell = "coarse_line"
