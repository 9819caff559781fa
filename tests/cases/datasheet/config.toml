include = "tests/cases/datasheet/limits.toml"
name = "sky130"

[library]
cells = ["sample_switch", "channel"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/netlist/{cell}.spice"

[[cell]]
name = "sample_switch"
ports = "g1 x cp cpb vss"

[[cell]]
name = "channel"
ports = "vdd vss pd out iset ibias rst rstb cp cpb rd rdb"

[[spec]]
name = "switch_on_resistance"
figure = "switch.ron_kohm"
max = 72
unit = "kohm"
about = "sample switch on-resistance over the copy range of x"
cell = "sample_switch"
stretch = true

[[fault]]
name = "shorted_stage"
patch = "tests/faults/gain_stage_short_lvs.patch"
build = "make build-defaults-sky130"
fails = "spec:compliance"
