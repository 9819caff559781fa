* copier_compliance: {{ current }} A stored, x swept in hold from vdd/2 down to vss and up to vdd ({{ kit.name }})
* the headroom is the larger of the lowest x and vdd less the highest x at which the held current stays
* within {{ window_na }} nA of its value at vdd/2; it is vdd when that value is itself more than {{ window_na }} nA
* from the stored current, because the copier then holds nothing
{% import "held_rout.j2" as rout with context %}

vdd vdd 0 {vdd}
ibias ibias 0 dc {{ ibias }}
vcp cp 0 pwl(0 {vdd} {{ copy_end }} {vdd} {{ copy_fall }} 0)
vcpb cpb 0 pwl(0 0 {{ copy_end }} 0 {{ copy_fall }} {vdd})
vhold hold 0 pwl(0 0 {{ hold_start }} 0 {{ hold_close }} {vdd})
.model holdswitch sw(vt={vdd/2} vh=0 ron=1 roff=1e13)
iin vdd x dc {{ current }}
vread read 0 pwl(0 {vdd/2} {{ settle_end }} {vdd/2} {{ down_end }} 0 {{ up_end }} {vdd})
shold read x hold 0 holdswitch
Xdut x cp cpb ibias vdd 0 copier

* held output resistance as on the chip, g1 floating: one copier's x is stepped by {{ rout_step }} V either side of
* vdd/2 in hold, and a twin's is not, so that the drift both share over the hold drops out; the steps are ramps at the
* sweep's slope, because an edge of a few ns on the ideal source rings for microseconds under the trapezoidal rule
ibiasrstep ibiasrstep 0 dc {{ ibias }}
iinrstep vdd xrstep dc {{ current }}
vreadrstep readrstep 0 pwl(0 {vdd/2} {{ rout_up }} {vdd/2} {{ rout_up_end }} {vdd/2+{{ rout_step }}} {{ rout_down }} {vdd/2+{{ rout_step }}} {{ rout_down_end }} {vdd/2-{{ rout_step }}})
sholdrstep readrstep xrstep hold 0 holdswitch
Xrstep xrstep cp cpb ibiasrstep vdd 0 copier
ibiasrtwin ibiasrtwin 0 dc {{ ibias }}
iinrtwin vdd xrtwin dc {{ current }}
vreadrtwin readrtwin 0 dc {vdd/2}
sholdrtwin readrtwin xrtwin hold 0 holdswitch
Xrtwin xrtwin cp cpb ibiasrtwin vdd 0 copier

* the same with g1 held where the first copier stored it, which leaves out the coupling of x to g1
ibiasr ibiasr 0 dc {{ ibias }}
vxr xr 0 dc {vdd/2} ac 1
vcpr cpr 0 dc 0
Xrout xr cpr vdd ibiasr vdd 0 copier
vgr xrout.g1 0 dc 0

.control
set noaskquit
tran {{ step }} {{ up_end }} 0 {{ max_step }}
let supply = v(vdd)
let held = -i(vread)
meas tran middle avg held from={{ middle_from }} to={{ settle_end }}
meas tran top find supply at={{ settle_end }}
let deviation = abs(held - middle)
let outside = deviation gt {{ window }}
let falling = (time gt {{ settle_end }}) * (time lt {{ down_end }})
let rising = (time gt {{ down_end }}) * (v(x) gt top / 2)
* the highest x that falls outside on the way down, and vdd less the lowest on the way up
let low_x = vecmax(outside * falling * v(x))
let high_side = vecmax(outside * rising * (top - v(x)))
let headroom = low_x
if high_side > headroom
  let headroom = high_side
end
if abs(middle) > {{ window }}
  let headroom = top
end
echo "headroom_v = $&headroom"
* the current of a read source is the held current with its sign turned, so x {{ rout_step }} V higher draws
* {{ rout_step }} V / rout more into the copier and lowers it
{{ rout.figures("vread") }}
meas tran stored find v(xdut.g1) at={{ settle_end }}
set stored_g1 = $&stored
let error = middle * 1e9
echo "held_error_na = $&error"
echo "low_x_v = $&low_x"
echo "high_side_v = $&high_side"
alter vgr dc = $stored_g1
ac dec 5 1 10
let conductance = mag(i(vxr))
meas ac output find conductance at=1
let rout = 1 / output / 1e6
echo "rout_forced_mohm = $&rout"
quit
.endc
.end
