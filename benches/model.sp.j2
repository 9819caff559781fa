* model: the read of the extracted channel and of its behavioural model side by side, at {{ corner }} ({{ kit.name }})
* dark reads give the memory error, and reads after a photocurrent from {{ start }} s the read current
.include {{ params }}
{% import "channel_macros.j2" as macros %}
{{ macros.clocks(clocks) }}
{% for case in cases %}
{{ macros.channel("x" ~ case.name, case.current, ibias, photodiode) }}
{{ macros.read_filter("x" ~ case.name, filter_r, filter_c) }}
iset{{ case.name }} iset{{ case.name }} 0 dc {{ case.current }}
ibias{{ case.name }} ibias{{ case.name }} 0 dc {{ ibias }}
cpd{{ case.name }} pd{{ case.name }} 0 {{ photodiode }}
N{{ case.name }} vdd 0 pd{{ case.name }} out{{ case.name }} iset{{ case.name }} ibias{{ case.name }} rst rstb cp cpb rd rdb {{ module }}_{{ corner }}
{{ macros.read_filter(case.name, filter_r, filter_c) }}
{% if case.signal %}
iphx{{ case.name }} pdx{{ case.name }} 0 pwl(0 0 {{ start }} 0 {{ start_edge }} {{ case.photocurrent }})
iph{{ case.name }} pd{{ case.name }} 0 pwl(0 0 {{ start }} 0 {{ start_edge }} {{ case.photocurrent }})
{% endif %}
{% endfor %}

.control
set noaskquit
tran {{ step }} {{ read }} 0 {{ max_step }}
{% for case in cases %}
{% for side, prefix in (("ext", "x"), ("model", "")) %}
meas tran {{ side }}{{ case.name }} find i(vmid{{ prefix }}{{ case.name }}) at={{ read }}
meas tran {{ side }}{{ case.name }}_pd0 find v(pd{{ prefix }}{{ case.name }}) at={{ start }}
meas tran {{ side }}{{ case.name }}_pd1 find v(pd{{ prefix }}{{ case.name }}) at={{ read }}
let {{ side }}_{{ case.name }}_na = {{ side }}{{ case.name }} * 1e9
let {{ side }}_{{ case.name }}_drop = ({{ side }}{{ case.name }}_pd0 - {{ side }}{{ case.name }}_pd1) * 1e3
echo "{{ side }}_{{ case.name }}_na = $&{{ side }}_{{ case.name }}_na"
echo "{{ side }}_{{ case.name }}_drop_mv = $&{{ side }}_{{ case.name }}_drop"
{% endfor %}
{% endfor %}
quit
.endc
.end
