* {{ config }} output sweeps: {{ nmos.name }}, {{ corner }} {{ temp }} C ({{ kit.name }})
{% for line in models %}{{ line }}
{% endfor %}
.temp {{ temp }}
.option gmin=1e-15
* the ideal amplifier loops start by source stepping, because gmin stepping does not converge them
.option gminsteps=0

vdd vdd 0 dc {{ vdd }}
vout out 0 dc {{ vdd }}

* T1's gate from a replica of T1 that carries the input current with its drain held at the supply
* by an ideal amplifier, so that the output equals the input wherever T1 saturates like the replica
iin 0 sense dc {{ current }}
vsense sense replica dc 0
XR replica gate 0 0 {{ nmos.name }} {{ kit.size(*t1) }}
bgate gate 0 v = {{ vdd / 2 }} * (1 + tanh(2000 * (v(replica) - v(vdd)) / {{ vdd }}))
.nodeset v(gate)={{ vdd / 2 }} v(replica)={{ vdd }}
{% if config == "st" %}
XT1 out gate 0 0 {{ nmos.name }} {{ kit.size(*t1) }}
{% else %}
XT1 n gate 0 0 {{ nmos.name }} {{ kit.size(*t1) }}
XT2 out bias n 0 {{ nmos.name }} {{ kit.size(*t2) }}
{% endif %}
{% if config == "obc" %}
* optimal cascode bias for the present input current, from the fitted laws (ideal, characterisation only)
bbias bias 0 v = {{ obc.vt }} + sqrt(2 * {{ obc.n2 }} * abs(i(vsense)) / {{ obc.beta2 }}) + sqrt(2 * abs(i(vsense)) / ({{ obc.beta1 }} * {{ obc.n1 }}))
{% elif config == "fbc" %}
vbias bias 0 dc {{ v_r }}
{% elif config == "rgc" %}
* T3 senses n; its load is an ideal current source that cannot pull above vdd
XT3 bias n 0 0 {{ nmos.name }} {{ kit.size(*t3) }}
bload vdd bias i = {{ reference }} * tanh(max(v(vdd) - v(bias), 0) / 0.01)
{% elif config == "grgc" %}
* ideal amplifier of gain {{ gain }} that saturates softly at the rails (characterisation only)
bamp bias 0 v = {{ vdd / 2 }} * (1 + tanh(2 * {{ gain }} * ({{ v_m }} - v(n)) / {{ vdd }}))
.nodeset v(n)={{ v_m }}
{% endif %}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vout {{ vdd }} 0 {{ -step }}
wrdata voltage.txt -i(vout)
alter vout dc = {{ v_fixed }}
dc iin {{ sweep_low }} {{ sweep_high }} {{ sweep_step }}
wrdata current.txt -i(vout)
quit
.endc
.end
