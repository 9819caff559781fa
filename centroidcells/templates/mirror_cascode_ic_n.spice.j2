* mirror_cascode_ic_n: 1:1 nmos cascode mirror from in to out, cascodes on vcas, interdigitated rows, dummies on vss ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
