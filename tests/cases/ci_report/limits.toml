[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "lock_every_corner"
figure = "loop.locked"
min = 1

[[spec]]
name = "lock_wire2x"
figure = "loop.locked"
min = 1
at = { wire_ff = 0.30 }
corners = ["ss_hot"]

[[spec]]
name = "cold_start"
figure = "model.cold_locked"
min = 1
corners = ["tt"]

[[spec]]
name = "refrx_edge"
figure = "refrx.refrx_edge_ps"
max = 15

[[spec]]
name = "outbuf_area"
figure = "outbuf.area_um2"
max = 1
