* matched_pair: pmos differential pair, inp to outp and inn to outn, common-centroid rows, sources, n-well and dummies on tail ({{ kit.name }})
{% from "array_macros.j2" import subckt -%}
{{ subckt(cell, ports, devices, device.name, kit) }}
