* g1 of the copier in hold with {{ current }} A stored, {{ corner.name }}: current into g1 by term ({{ kit.name }})
{% for line in models %}{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15

vdd vdd 0 dc {{ corner.vdd }}
vcp cp 0 dc 0
vx x 0 dc {{ corner.vdd / 2 }}
vn n 0 dc {{ v_m }}
vg1 g1 0 dc 0

* each device reaches g1 through a zero-volt source of its own, so every term is read alone
vt1 g1 t1_g1 dc 0
vswitch g1 switch_g1 dc 0
vdummy g1 dummy_g1 dc 0
XT1 n t1_g1 0 0 {{ nmos.name }} {{ kit.size(*t1) }}
XS switch_g1 cp x 0 {{ nmos.name }} {{ kit.size(main.w, main.l) }}
XDG dummy_g1 vdd dummy_g1 0 {{ nmos.name }} {{ kit.size(dummy.w, dummy.l) }}

.control
set noaskquit
dc vg1 0 {{ corner.vdd }} 0.001
meas dc copy when i(vn)={{ -current }}
set copy_voltage = "$&copy"
let low = copy - {{ step }}
let high = copy + {{ step }}

* three points around the copy voltage: the middle one is the hold point, the outer two give gm1
dc vg1 $&low $&high {{ step }}
let points = length(v(g1))
let hold = v(g1)[1]
let drain = -i(vn)[1]
let gm = (i(vn)[0] - i(vn)[2]) / {{ 2 * step }}
let t1_gate = -i(vt1)[1]
let switch = -i(vswitch)[1]
let dummy = -i(vdummy)[1]
let net = i(vg1)[1]
echo "copy = $copy_voltage"
echo "points = $&points"
echo "hold = $&hold"
echo "drain = $&drain"
echo "gm = $&gm"
echo "t1_gate = $&t1_gate"
echo "switch = $&switch"
echo "dummy = $&dummy"
echo "net = $&net"
quit
.endc
.end
