include = "signoff/demo.limits.toml"

[[spec]]
name = "own_droop"
figure = "bench_b.droop"
max = 30
unit = "mV"
about = "The project's own row"
