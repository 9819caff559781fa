* compliance: {{ full_scale }} A stored, out swept in hold from vdd/2 down to vss and up to vdd, each side after its own copy ({{ kit.name }})
* the headroom is the larger of the lowest out and vdd less the highest out at which the output current stays within
* {{ window_na }} nA of its value at vdd/2; it is vdd when that value is more than {{ window_na }} nA off, because the channel
* then holds nothing. Two more channels repeat both sweeps after pd has been integrated to a full-scale output of
* {{ full_scale }} A, and there the value at vdd/2 must be within {{ window_na }} nA of full scale.
{% import "channel_macros.j2" as macros %}
{% import "held_rout.j2" as rout with context %}
{{ macros.clocks(clocks) }}
{% for name in ("down", "up", "sdown", "sup") %}
{{ macros.channel(name, full_scale, ibias, photodiode) }}
{% endfor %}

* the down sweep returns to vdd/2, where the loss of held current after the visit to vss is read
voutdown outdown 0 pwl(0 {vdd/2} {{ settle_end }} {vdd/2} {{ down_end }} 0 {{ back_end }} {vdd/2})
voutup outup 0 pwl(0 {vdd/2} {{ settle_end }} {vdd/2} {{ down_end }} {vdd})
voutsdown outsdown 0 pwl(0 {vdd/2} {{ signal_settle_end }} {vdd/2} {{ signal_down_end }} 0)
voutsup outsup 0 pwl(0 {vdd/2} {{ signal_settle_end }} {vdd/2} {{ signal_down_end }} {vdd})
{{ macros.regulated("sdown", signal_share, full_scale, signal_window) }}
{{ macros.regulated("sup", signal_share, full_scale, signal_window) }}

* held output resistance as on the chip, pd and g1 floating: one channel's out is stepped by {{ rout_step }} V either
* side of vdd/2 in hold, and a twin's is not, so that the drift both share over the hold drops out; the steps are ramps
* at the sweeps' slope, because an edge of a few ns on the ideal source rings for microseconds under the trapezoidal rule
{{ macros.channel("rstep", full_scale, ibias, photodiode) }}
{{ macros.channel("rtwin", full_scale, ibias, photodiode) }}
voutrstep outrstep 0 pwl(0 {vdd/2} {{ rout_up }} {vdd/2} {{ rout_up_end }} {vdd/2+{{ rout_step }}} {{ rout_down }} {vdd/2+{{ rout_step }}} {{ rout_down_end }} {vdd/2-{{ rout_step }}})
voutrtwin outrtwin 0 dc {vdd/2}

* the same with pd and g1 held where the down channel left them, which leaves out the coupling of out to g1
ibiasr ibiasr 0 dc {{ ibias }}
isetr isetr 0 dc {{ full_scale }}
voutr outr 0 dc {vdd/2} ac 1
vpdr pdr 0 dc 0
Xrout vdd 0 pdr outr isetr ibiasr 0 vdd 0 vdd vdd 0 channel
vgr xrout.xcopier.g1 0 dc 0

.control
set noaskquit
tran {{ step }} {{ stop }} 0 {{ max_step }}
let top = v(vdd)
meas tran supply find top at={{ settle_end }}
* output current out of the cell, into each sweep source
meas tran middle avg i(voutdown) from={{ middle_from }} to={{ settle_end }}
meas tran middle_up avg i(voutup) from={{ middle_from }} to={{ settle_end }}
meas tran middle_signal avg i(voutsdown) from={{ signal_middle_from }} to={{ signal_settle_end }}
meas tran middle_signal_up avg i(voutsup) from={{ signal_middle_from }} to={{ signal_settle_end }}
meas tran returned avg i(voutdown) from={{ back_from }} to={{ back_to }}
let after = time gt {{ settle_end }}
let falling = after * (time lt {{ down_end }})
let after_signal = time gt {{ signal_settle_end }}
* the highest out that falls outside on the way down, and vdd less the lowest out outside on the way up
let low_out = vecmax((abs(i(voutdown) - middle) gt {{ window }}) * falling * v(outdown))
let high_side = vecmax((abs(i(voutup) - middle_up) gt {{ window }}) * after * (supply - v(outup)))
let low_signal = vecmax((abs(i(voutsdown) - middle_signal) gt {{ window }}) * after_signal * v(outsdown))
let high_signal = vecmax((abs(i(voutsup) - middle_signal_up) gt {{ window }}) * after_signal * (supply - v(outsup)))
let headroom = low_out
if high_side > headroom
  let headroom = high_side
end
if low_signal > headroom
  let headroom = low_signal
end
if high_signal > headroom
  let headroom = high_signal
end
if abs(middle) > {{ window }}
  let headroom = supply
end
if abs(middle_up) > {{ window }}
  let headroom = supply
end
if abs(middle_signal - {{ full_scale }}) > {{ window }}
  let headroom = supply
end
if abs(middle_signal_up - {{ full_scale }}) > {{ window }}
  let headroom = supply
end
echo "headroom_v = $&headroom"
let held = middle * 1e9
let held_signal = (middle_signal - {{ full_scale }}) * 1e9
* the held current lost after the visit to vss shows as more output current
let recovery = (returned - middle) * 1e9
echo "held_error_na = $&held"
echo "signal_error_na = $&held_signal"
echo "recovery_na = $&recovery"
echo "low_out_v = $&low_out"
echo "high_side_v = $&high_side"
echo "low_signal_v = $&low_signal"
echo "high_signal_v = $&high_signal"
let pass = 0
if headroom <= {{ limit }}
  let pass = 1
end
echo "pass = $&pass"
* out {{ rout_step }} V higher takes {{ rout_step }} V / rout off the current out of the cell, and lower adds it
{{ rout.figures("vout") }}
meas tran stored_pd find v(pddown) at={{ settle_end }}
meas tran stored_g1 find v(xdown.xcopier.g1) at={{ settle_end }}
alter vpdr dc = $&stored_pd
alter vgr dc = $&stored_g1
ac dec 5 1 10
let conductance = mag(i(voutr))
meas ac output find conductance at=1
let rout = 1 / output / 1e6
echo "rout_forced_mohm = $&rout"
quit
.endc
.end
