* stand-in copier for the compliance bench, 20 uA per volt of g1: the held current leaves its value by 1 %
* where exp(-x / 0.03) = 0.01 at the low end (x = 0.1382 V) and 1 / (1 + exp((x - vdd) / 0.02)) = 0.99 at the top (vdd - x = 0.0919 V)
.subckt copier x cp cpb ibias vdd vss
bsink x vss i = 2e-5 * v(g1) * (1 - exp(-max(v(x), 0) / 0.03)) / (1 + exp((v(x) - v(vdd)) / 0.02))
scopy g1 x cp vss copyswitch
cstore g1 vss 2p
rbias ibias vdd 1meg
.model copyswitch sw(vt=0.5 vh=0 ron=1k roff=1e15)
.ends copier
