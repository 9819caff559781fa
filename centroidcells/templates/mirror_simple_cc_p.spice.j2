* mirror_simple_cc_p: 1:1 pmos mirror from in to out, four units a side in common centroid over two rows, dummies on vdd ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
