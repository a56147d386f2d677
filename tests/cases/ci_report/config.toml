include = "limits.toml"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"

[[fault]]
name = "dco_band6_load"
patch = "tests/faults/dco_band6_load.patch"
fails = "spec:cold_start"

[[bench]]
name = "refrx"
command = "python3 benches/refrx_bench.py"

[[fault]]
name = "refrx_weak_output"
patch = "tests/faults/refrx_weak_output.patch"
fails = "spec:refrx_edge"
