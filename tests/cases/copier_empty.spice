* stand-in copier that copies but holds nothing: the sink follows g1 only while cp is high
.subckt copier x cp cpb ibias vdd vss
bsink x vss i = 1e-5 * v(g1) * (v(cp) > v(vdd) / 2 ? 1 : 0)
scopy g1 x cp vss copyswitch
cstore g1 vss 2p
rbias ibias vdd 1meg
.model copyswitch sw(vt=0.5 vh=0 ron=1k roff=1e15)
.ends copier
