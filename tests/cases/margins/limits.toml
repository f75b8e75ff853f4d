# Margins fixture: the locked rows
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rfac = 1.2, cfac = 1.2}

# a max row at two temperatures
[[spec]]
name = "f_low"
figure = "b.fmin_ghz"
max = 4
unit = "GHz"
about = "transistors: lowest frequency, band 0 at V_hi"
at = {temp = [-40, 125]}

# a min row
[[spec]]
name = "overlap"
figure = "b.overlap_pct"
min = 10
unit = "%"
about = "transistors: least band overlap"

[[spec]]
name = "spur"
figure = "b.spur_dbc"
max = -32
unit = "dBc"
about = "transistors: reference spur"
corners = ["tt"]
reason = "the fixture measures it at one corner"

[[spec]]
name = "stops"
figure = "b.stops"
max = 0
unit = "points"
about = "transistors: points where the ring stops"
corners = ["tt"]
reason = "the fixture measures it at one corner"

# two-sided
[[spec]]
name = "f_lock"
figure = "b.f_ghz"
min = 4.99
max = 5.01
unit = "GHz"
about = "transistor run: output frequency | locked"
corners = ["tt"]
reason = "the fixture measures it at one corner"

[[spec]]
name = "gone"
figure = "b.div_margin"
min = 1.1
unit = "ratio"
about = "model: divider margin"
corners = ["tt"]
reason = "the fixture measures it at one corner"

[[spec]]
name = "jitter_stretch"
figure = "b.jitter_ps"
max = 4
unit = "ps"
stretch = true
about = "model estimate: jitter, stretch"
corners = ["tt"]

[[spec]]
name = "spread"
figure = "b.spread_ps"
unit = "ps"
stretch = true
about = "model estimate: jitter with spread, informative"
corners = ["tt"]
