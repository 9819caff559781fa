* stand-in copier for the held output resistance: 10 uA per volt of g1, plus (x - vdd/2) / rout
* with x coupled into g1 through couple farads
.subckt copier x cp cpb ibias vdd vss
bsink x vss i = 1e-5 * v(g1) + (v(x) - v(vdd) / 2) / {rout}
scopy g1 x cp vss copyswitch
cstore g1 vss 2p
ccouple g1 x {couple}
rbias ibias vdd 1meg
.model copyswitch sw(vt=0.5 vh=0 ron=1k roff=1e15)
.ends copier
