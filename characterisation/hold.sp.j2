* T1 holding {{ current }} A on {{ storage }} F for {{ hold }} s, {{ corner.name }} ({{ kit.name }})
{% for line in models %}{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15

vdd vdd 0 dc {{ corner.vdd }}
vcp cp 0 dc 0
vx x 0 dc {{ corner.vdd / 2 }}
vn n 0 dc {{ v_m }}
XT1 n g1 0 0 {{ nmos.name }} {{ kit.size(*t1) }}
XS g1 cp x 0 {{ nmos.name }} {{ kit.size(main.w, main.l) }}
XDG g1 vdd g1 0 {{ nmos.name }} {{ kit.size(dummy.w, dummy.l) }}
cs g1 0 {{ storage }}

* g1 starts at the copy voltage and floats from time zero
.ic v(g1)={{ copy }}

.control
set noaskquit
tran 1u {{ hold }} 0 1u
meas tran start find i(vn) at=0
meas tran end find i(vn) at={{ hold }}
let drain = -start
let change = start - end
echo "drain = $&drain"
echo "change = $&change"
quit
.endc
.end
