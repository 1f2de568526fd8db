kind = "models"

# two-sided, typical only
[[spec]]
name = "edge"
figure = "ac.edge_mhz"
min = 3.80
max = 4.20
unit = "MHz"
about = "Edge, typical"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "ripple"
figure = "ac.ripple_db"   # a comment
max = 1.0
unit = "dB"
about = "Ripple"

[[spec]]
name = "stop"
figure = "ac.stop_db"
min = 40
unit = "dB"
about = "Stopband"

[[spec]]
name = "model_edge"
figure = "model.edge_error_pct"
max = 3
unit = "%"
about = "Model edge error"

[[spec]]
name = "logic_bench"
figure = "logic.bench_failures"
max = 0
about = "Logic bench"

[[spec]]
name = "noise"
figure = "ac.noise_uv"
max = 150
unit = "uV"
about = "Noise, # not a comment"
stretch = true
