* mirror_simple_ic_n: 1:1 nmos mirror from in to out, four units a side interdigitated in one row, dummies on vss ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
