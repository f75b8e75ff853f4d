# Margins fixture configuration
include = "tests/cases/margins/limits.toml"
name = "fixture-wires$wires"

[vars]
wires = "1"

[spice]
include = ["circuits/wires_x$wires.sp"]

[library]
cells = ["a", "b",
         "c"]

[[bench]]
name = "b"
command = "bash b.sh"  # the bench's words hold a # and an = sign
cell = ["a", "b"]

[[spec]]
name = "late"
figure = "b.tap_max_frac"
max = 0.7
unit = "cycle"
about = "transistors: latest tap, \"half-cycle\" \u00b5"
corners = ["tt"]
reason = "the fixture measures it at one corner"
