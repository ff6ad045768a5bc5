kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small case for the datasheet's tests"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "high"
figure = "bench_a.high"
max = 10
unit = "ps"
about = "A max row"

[[spec]]
name = "low"
figure = "bench_a.low"
min = 4
unit = "GHz"
about = "A min row"

[[spec]]
name = "duty"
figure = "bench_c.duty"
max = 1.5
unit = "%"
at = {duty_in = [25, 75]}
about = "A row at two input duties"

[[spec]]
name = "spread"
figure = "bench_c.duty"
max = 1.5
unit = "%"
samples = 2
at = {duty_in = [25, 75]}
about = "A mismatch row"

[[spec]]
name = "stretch_high"
figure = "bench_a.high"
max = 5
unit = "ps"
stretch = true
about = "A stretch row"

[[spec]]
name = "flat"
figure = "flow.slack"
min = 0
unit = "ns"
corners = ["typ"]
reason = "the flow runs once"
about = "A row not measured"

[[spec]]
name = "band"
figure = "bench_a.band"
min = 1.0
max = 2.0
unit = "MHz"
about = "|f| within a band"
