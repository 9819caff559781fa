* transfer of the channel: the output current over the drop of pd at {{ levels | map(attribute="current") | join(", ") }} A stored ({{ kit.name }})
* the integration starts {{ start }} s into the hold, once the read filter has settled, and the output at {{ before }} s is taken off
{% import "channel_macros.j2" as macros %}
{{ macros.clocks(clocks) }}
{% for level in levels %}
{{ macros.channel(level.name, level.current, ibias, photodiode) }}
{{ macros.read_filter(level.name, filter_r, filter_c) }}
iph{{ level.name }} pd{{ level.name }} 0 pwl(0 0 {{ start }} 0 {{ start_edge }} {{ level.photocurrent }} {{ stop }} {{ level.photocurrent }} {{ stop_edge }} 0)
{% endfor %}

.control
set noaskquit
tran {{ step }} {{ end }} 0 {{ max_step }}
{% for level in levels %}
meas tran before{{ level.name }} find i(vmid{{ level.name }}) at={{ before }}
meas tran after{{ level.name }} find i(vmid{{ level.name }}) at={{ read }}
meas tran reset{{ level.name }} find v(pd{{ level.name }}) at={{ before }}
meas tran low{{ level.name }} find v(pd{{ level.name }}) at={{ read }}
let current{{ level.name }} = (after{{ level.name }} - before{{ level.name }}) * 1e9
let drop{{ level.name }} = (reset{{ level.name }} - low{{ level.name }}) * 1e3
echo "current_{{ level.name }}_na = $&current{{ level.name }}"
echo "drop_{{ level.name }}_mv = $&drop{{ level.name }}"
echo "pd_{{ level.name }}_v = $&reset{{ level.name }}"
{% endfor %}
quit
.endc
.end
