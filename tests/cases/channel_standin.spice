* stand-in channel for the channel benches, with every figure set by a parameter of the test:
* the transconductor gives iset plus gm times the drop of pd below its 0.5 V reset level, the copier stores it on
* g1 at 1 V per 10 uA through rcopy onto 2 pF, and in hold the output is the transconductor current under a top knee
* (width top) less the stored current over a bottom knee (width bottom), plus slope times iset plus offset, less
* (out - vdd/2) / rout; vdd also feeds quiescent amperes, near out = 0 the copier loses sag amperes from g1, and out
* couples into g1 through couple farads
.subckt channel vdd vss pd out iset ibias rst rstb cp cpb rd rdb
riset vdd iset 100k
rbias vdd ibias 100k
bquiet vdd vss i = {quiescent}
vlevel level vss dc 0.5
breset pd level i = v(pd, level) * 1e-3 * (1 + tanh(20 * (v(rst) - v(vdd) / 2))) / 2
bdrawn drawn vss v = (v(vdd) - v(iset)) / 100k * 1e5 + {gm} * (0.5 - v(pd)) * 1e5
Xcopier held drawn cp vss out copy_standin
bout vdd out i = v(rd) / v(vdd) * ((v(drawn) * 1e-5) / (1 + exp((v(out) - v(vdd)) / {top}))
+ - v(held) * 1e-5 * (1 - exp(-max(v(out), 0) / {bottom}))
+ + {slope} * (v(vdd) - v(iset)) / 100k + {offset} - (v(out) - v(vdd) / 2) / {rout})
.ends channel

* g1 is inside the copier, where the benches probe it
.subckt copy_standin held drawn cp vss out
scopy g1 drawn cp vss copyswitch
cstore g1 vss 2p
bsag g1 vss i = {sag} * exp(-max(v(out), 0) / 0.02)
couple g1 out {couple}
eheld held vss g1 vss 1
.model copyswitch sw(vt=0.5 vh=0 ron={rcopy} roff=1e15)
.ends copy_standin
