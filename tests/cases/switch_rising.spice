.subckt sample_switch g1 x cp cpb vss
Bron g1 x i = (v(g1) - v(x)) / (1k * (1 + 10 * v(x))) * v(cp) / {vdd}
Bkick g1 vss i = -ddt(v(cpb)) * 1f * v(x)
.ends
