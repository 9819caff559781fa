* gain: output current over the drop of pd for a {{ drop_mv }} mV integration at {{ stored }} A stored, through the 1 MHz filter ({{ kit.name }})
* the output before the integration is taken off, so the copier's own error does not count
{% import "channel_macros.j2" as macros %}
{{ macros.clocks(clocks) }}
{{ macros.channel("dut", stored, ibias, photodiode) }}
{{ macros.read_filter("dut", filter_r, filter_c) }}
iphdut pddut 0 pwl(0 0 {{ start }} 0 {{ start_edge }} {{ photocurrent }} {{ stop }} {{ photocurrent }} {{ stop_edge }} 0)

.control
set noaskquit
tran {{ step }} {{ end | default(read) }} 0 {{ max_step }}
meas tran before find i(vmiddut) at={{ before }}
meas tran after find i(vmiddut) at={{ read }}
meas tran pd_before find v(pddut) at={{ before }}
meas tran pd_after find v(pddut) at={{ read }}
let drop = pd_before - pd_after
let gain = (after - before) / drop * 1e6
let drop_mv = drop * 1e3
echo "drop_mv = $&drop_mv"
echo "gain_us = $&gain"
quit
.endc
.end
