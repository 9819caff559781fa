kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.62
temp = 27

[[spec]]
name = "memory_error"
figure = "memory.error_na"
max = 100
unit = "nA"
about = "signal-dependent memory error"
cell = "channel"

[[spec]]
name = "output_resistance"
figure = "compliance.rout_mohm"
min = 50
unit = "Mohm"
about = "held output resistance at 10 uA"
cell = "channel"

[[spec]]
name = "compliance"
figure = "compliance.headroom_v"
max = 0.6
unit = "V"
about = "output compliance"
cell = "channel"

[[spec]]
name = "area"
figure = "channel.area_um2"
max = 20000
unit = "um2"
about = "channel area"
stretch = true

[[spec]]
name = "memory_yield"
figure = "memory.pass"
min = 0.95
unit = "fraction"
about = "Monte Carlo yield on the memory error row"
cell = "channel"
statistic = "mean"
samples = 40
