* mirror_simple_ic_p: 1:1 pmos mirror from in to out, four units a side interdigitated in one row, dummies on vdd ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
