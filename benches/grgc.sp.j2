* grgc: gain stage, V_N between copy and hold, lowest x, output resistance and both loops ({{ kit.name }})
* g1 and x come from ideal sources here; the copy loop closes through the sample switch onto {{ hold_cap }}

vdd vdd 0 {vdd}
ibias ibias 0 dc {{ ibias }}
vg1 g1 0 dc {{ g1_start }}
vx x 0 dc {vdd/2}
Xdut g1 x ibias vdd 0 grgc
* small-signal current into the V_M node; the loop makes n follow it
iprobe 0 xdut.vm dc 0 ac 1u

* output resistance: a second copy with x at vdd/2 and a small-signal source on it
ibias3 ibias3 0 dc {{ ibias }}
vxr xr 0 dc {vdd/2} ac 1
Xrout g1 xr ibias3 vdd 0 grgc

* copy loop: x fed by 10 uA, the switch closed onto the hold capacitor, the loop opened in series at T1's gate
ibias2 ibias2 0 dc {{ ibias }}
iin vdd xc dc {{ high }}
Xcopy g1c xc ibias2 vdd 0 grgc
Xswitch g1n xc cpon cpboff 0 sample_switch
vcpon cpon 0 {vdd}
vcpboff cpboff 0 0
chold g1n 0 {{ hold_cap }}
vinj g1n g1c dc 0 ac 1

* reference input of the noise runs, apart from every other circuit
vnoise noise 0 dc 0 ac 1
rnoise noise 0 1k

.control
set noaskquit
op
let supply = v(vdd)
let half = supply / 2
set top = $&supply
set middle_x = $&half
let reference = v(xdut.vm)
echo "vm_v = $&reference"
{% for level in levels %}
* {{ level.name }}: the g1 that stores the current with x at vdd/2, by bisection, then x moved to the copy voltage
set low = {{ g1_start }}
set high = {{ g1_stop }}
repeat {{ steps }}
  let middle = ($low + $high) / 2
  set gate = $&middle
  alter vg1 dc = $gate
  op
  let drawn = -i(vx)
  if drawn > {{ level.current }}
    set high = $gate
  else
    set low = $gate
  end
end
set gate_{{ level.name }} = $gate
echo "gate_{{ level.name }} = $gate"
* n is carried to the next analysis as its small offset from V_M, because text keeps only six digits
let hold = 1000 * (v(xdut.n) - v(xdut.vm))
set held = $&hold
alter vx dc = $gate_{{ level.name }}
op
let change = abs(1000 * (v(xdut.n) - v(xdut.vm)) - $held)
set change_{{ level.name }} = $&change
echo "vn_change_{{ level.name }}_mv = $&change"
alter vx dc = $middle_x
{% endfor %}
let worst = $change_{{ levels[0].name }}
{% for level in levels[1:] %}
if $change_{{ level.name }} > worst
  let worst = $change_{{ level.name }}
end
{% endfor %}
echo "vn_change_mv = $&worst"

* lowest x at {{ levels[0].name }} within 1 % of the current at vdd/2, by bisection
alter vg1 dc = $gate_{{ levels[0].name }}
alter vx dc = $middle_x
op
let edge = -i(vx) * (1 - {{ within }})
set edge_current = $&edge
set low = 0
set high = $middle_x
repeat {{ steps }}
  let middle = ($low + $high) / 2
  set probe = $&middle
  alter vx dc = $probe
  op
  let drawn = -i(vx)
  if drawn < $edge_current
    set low = $probe
  else
    set high = $probe
  end
end
echo "low_x_v = $high"

* gain-stage loop from n following V_M: T = H / (1 - H)
alter vx dc = $middle_x
op
ac dec 40 1 1g
let response = v(xdut.n) / v(xdut.vm)
let loop = response / (1 - response)
let stage = mag(v(xdut.vr) / (v(xdut.vm) - v(xdut.n)))
meas ac gain find stage at=1
let loop_db = db(loop)
meas ac crossing when loop_db=0 cross=1
let loop_phase = cph(loop)
meas ac phase find loop_phase at=crossing
let margin = 180 + 180 / pi * phase
echo "stage_gain = $&gain"
let ugf = crossing / 1e6
echo "loop_ugf_mhz = $&ugf"
echo "pm_gain_deg = $&margin"
let conductance = mag(i(vxr))
meas ac output find conductance at=1
let rout = 1 / output / 1e6
echo "rout_mohm = $&rout"

* noise of the gain stage and V_M generator at n and at the gate of T2, with g1 and x held
set loops = $curplot
noise v(xdut.n) vnoise dec {{ noise_points }} 1k 10meg
setplot previous
let density = onoise_spectrum * 1e9
* the grid has {{ noise_points }} points a decade from 1 kHz, so the two spot frequencies are grid points
let white_n = density[{{ white_index }}]
let flicker_n = density[{{ flicker_index }}]
echo "noise_n_nv = $&white_n"
echo "noise_n_10k_nv = $&flicker_n"
noise v(xdut.vr) vnoise dec {{ noise_points }} 1k 10meg
setplot previous
let density = onoise_spectrum * 1e9
let white_r = density[{{ white_index }}]
echo "noise_t2_gate_nv = $&white_r"
setplot $loops

* copy loop through the switch
let copy = -v(g1n) / v(g1c)
let copy_db = db(copy)
meas ac copy_crossing when copy_db=0 cross=1
let copy_loop_phase = cph(copy)
meas ac copy_phase find copy_loop_phase at=copy_crossing
let copy_margin = 180 + 180 / pi * copy_phase
echo "pm_copy_deg = $&copy_margin"
quit
.endc
.end
