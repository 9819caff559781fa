* mirror_cascode_cc_p: 1:1 pmos cascode mirror from in to out, cascodes on vcas, common-centroid rows, dummies on vdd ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
