kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.0
temp = -40

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 3.0
temp = -40

[[bench]]
name = "read"
deck = "read.spice"

[[bench]]
name = "freq"
deck = "freq.spice"

[[spec]]
name = "high"
figure = "read.high_mv"
max = 125
unit = "mV"
samples = 3

[[spec]]
name = "low"
figure = "read.low_mv"
min = 75
unit = "mV"
samples = 3

[[spec]]
name = "delay"
figure = "read.delay_ns"
max = 10
unit = "ns"

[[spec]]
name = "delay_ss_3v6_crossing"
figure = "read.delay_ns"
max = 10
unit = "ns"
corners = ["ss_cold"]
at = {vdd = 3.6}
reason = "a stand-in crossing row, which the table leaves out"

[[spec]]
name = "f3db"
figure = "freq.f3db_mhz"
min = 105
unit = "MHz"
stretch = true
corners = ["tt"]
reason = "a stand-in stretch row"
