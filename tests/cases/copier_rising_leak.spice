* stand-in copier: sinks 10 uA per volt of g1; copies through an ideal switch onto 2 pF, and in hold
* a leak of 20 pS times v(g1) charges g1, so the held current grows with the stored one
.subckt copier x cp cpb ibias vdd vss
bsink x vss i = 1e-5 * v(g1)
scopy g1 x cp vss copyswitch
cstore g1 vss 2p
bleak vss g1 i = 2e-11 * v(g1)
rbias ibias vdd 1meg
.model copyswitch sw(vt=0.5 vh=0 ron=1k roff=1e15)
.ends copier
