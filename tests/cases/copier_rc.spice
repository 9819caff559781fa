* stand-in copier for the settle bench: g1 follows x through 10 kohm onto 2 pF while cp is high
.subckt copier x cp cpb ibias vdd vss
bsink x vss i = 1e-5 * v(g1)
scopy g1 x cp vss copyswitch
cstore g1 vss 2p
rbias ibias vdd 1meg
.model copyswitch sw(vt=0.5 vh=0 ron=10k roff=1e15)
.ends copier
