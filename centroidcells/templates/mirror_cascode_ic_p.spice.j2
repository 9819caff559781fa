* mirror_cascode_ic_p: 1:1 pmos cascode mirror from in to out, cascodes on vcas, interdigitated rows, dummies on vdd ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
