* {{ device.name }} {{ w }}/{{ l }} um, {{ corner }} {{ temp }} C, vsb {{ vsb }} V: transfer and output sweeps ({{ kit.name }})
{% for line in models %}{{ line }}
{% endfor %}
.temp {{ temp }}
.option gmin=1e-15

* sources are referred to the source node, and a pmos is run with every voltage negated
vd d s dc {{ sign * vds }}
vg g s dc 0
vs s 0 dc {{ sign * vsb }}
XM d g s 0 {{ device.name }} {{ kit.size(w, l) }}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vg {{ -sign * 0.2 }} {{ sign * vds }} {{ sign * step }}
wrdata transfer.txt {{ -sign }}*i(vd)

* output sweep at the gate voltage that gives the operating current in saturation
meas dc vop when i(vd)={{ -sign * current }}
set operating = $&vop
alter vg dc = $operating
dc vd 0 {{ sign * vds }} {{ sign * step }}
wrdata output.txt {{ -sign }}*i(vd)
echo "vop = $operating"
quit
.endc
.end
