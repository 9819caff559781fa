* stand-in grgc: x sinks 10 uA at g1 = g10 (a .param of the deck), e times more each 100 mV, less below x of about
* 0.14 V, plus 1 nS, with g1 clamped at 1.5 V in the law so that Newton cannot run away; the gain stage is 1000 with poles at 1 kHz and 1 MHz; V_M is 0.1 V behind 100 kohm
* and 15.9 pF (100 kHz); n follows vr less a term in x times one that falls steeply with g1
.subckt grgc g1 x ibias vdd vss
bx x vss i = 1e-5 * exp((min(v(g1), 1.5) - g10) / 0.1) * (1 - exp(-max(v(x), 0) / 0.03)) + 1e-9 * v(x)
vset set vss dc 0.1
rvm set vm 100k
cvm vm vss 15.9155p
eamp a vss vm n 1000
rfirst a b 1meg
cfirst b vss 159.155p
ebuffer c vss b vss 1
rsecond c vr 1k
csecond vr vss 159.155p
bn n vss v = v(vr) - 1e3 * v(x) * exp(-20 * v(g1))
rbias ibias vdd 1meg
.ends grgc
.subckt sample_switch g1 x cp cpb vss
rswitch g1 x 10k
.ends sample_switch
