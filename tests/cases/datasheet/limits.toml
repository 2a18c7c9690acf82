kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "falling"
figure = "bench.falling"
max = 10
unit = "C"
about = "greatest value first"

[[spec]]
name = "rising"
figure = "core.rising"
min = 0
unit = "LSB"
about = "greatest value last"

[[spec]]
name = "spread"
figure = "trim.spread"
max = 5
unit = "C"
samples = 2
corners = ["tt", "slow"]
about = "two samples at two corners"

[[spec]]
name = "hot_cold"
figure = "startup.hot_cold"
max = 50
unit = "us"
at = {temp = [-40, 125]}
about = "two temperatures at each corner"

[[spec]]
name = "unbuilt"
figure = "model.unbuilt"
max = 2
unit = "C"
samples = 2
about = "a row whose bench is not built"

[[spec]]
name = "supply_error"
figure = "supply.error_c"
max = 1.0
unit = "C"
at = {temp = 27}
about = "supply sweep at 27 C"

[[spec]]
name = "trim_error"
figure = "model.trim2_error_c"
max = 2.0
unit = "C"
samples = 2
corners = ["tt", "fast"]
about = "error after the trim, two samples at two corners"
