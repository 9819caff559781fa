* T1 {{ device.name }} {{ t1[0] }}/{{ t1[1] }} um with its drain at V_M = {{ v_m }} V: copy voltage, {{ corner.name }} ({{ kit.name }})
{% for line in models %}{{ line }}
{% endfor %}
.temp {{ corner.temp }}
.option gmin=1e-15

vn n 0 dc {{ v_m }}
vg g 0 dc 0
XT1 n g 0 0 {{ device.name }} {{ kit.size(*t1) }}

.control
set noaskquit
dc vg 0 {{ corner.vdd }} 0.001
{% for current in currents %}
meas dc copy{{ loop.index }} when i(vn)={{ -current }}
echo "copy{{ loop.index }} = $&copy{{ loop.index }}"
{% endfor %}
quit
.endc
.end
