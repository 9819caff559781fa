* stand-ins for every mirror cell: output current i(vsense) * (1 + i(vsense) / 1m) against the input current i(vsense)
.subckt mirror_simple_ic_n in out vss
vsense in mid 0
rin mid vss 10k
bout out vss i = i(vsense) * (1 + i(vsense) / 1m)
.ends mirror_simple_ic_n
.subckt mirror_simple_ic_p in out vdd
vsense vdd mid 0
rin mid in 10k
bout vdd out i = i(vsense) * (1 + i(vsense) / 1m)
.ends mirror_simple_ic_p
.subckt mirror_simple_cc_n in out vss
vsense in mid 0
rin mid vss 10k
bout out vss i = i(vsense) * (1 + i(vsense) / 1m)
.ends mirror_simple_cc_n
.subckt mirror_simple_cc_p in out vdd
vsense vdd mid 0
rin mid in 10k
bout vdd out i = i(vsense) * (1 + i(vsense) / 1m)
.ends mirror_simple_cc_p
.subckt mirror_cascode_ic_n in out vcas vss
vsense in mid 0
rin mid vss 10k
bout out vss i = i(vsense) * (1 + i(vsense) / 1m)
rcas vcas vss 1meg
.ends mirror_cascode_ic_n
.subckt mirror_cascode_ic_p in out vcas vdd
vsense vdd mid 0
rin mid in 10k
bout vdd out i = i(vsense) * (1 + i(vsense) / 1m)
rcas vcas vdd 1meg
.ends mirror_cascode_ic_p
.subckt mirror_cascode_cc_n in out vcas vss
vsense in mid 0
rin mid vss 10k
bout out vss i = i(vsense) * (1 + i(vsense) / 1m)
rcas vcas vss 1meg
.ends mirror_cascode_cc_n
.subckt mirror_cascode_cc_p in out vcas vdd
vsense vdd mid 0
rin mid in 10k
bout vdd out i = i(vsense) * (1 + i(vsense) / 1m)
rcas vcas vdd 1meg
.ends mirror_cascode_cc_p
