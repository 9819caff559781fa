{% macro subckt(cell, ports, devices, model, kit) -%}
.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ model }} {{ kit.size(device.w, device.l) }}
{% endfor -%}
.ends {{ cell }}
{%- endmacro %}
