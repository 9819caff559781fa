* mirrors: output-to-input current ratio at 10 uA and 1 uA, outputs at mid compliance ({{ kit.name }})
* cascode gates follow the input node at a fixed offset, as a replica bias would hold them

vdd vdd 0 {vdd}
vss vss 0 0
{% for cell in cells %}
* {{ cell.name }}
{% if cell.kind == "n" %}
iin_{{ cell.key }} vdd in_{{ cell.key }} dc {{ high }}
vout_{{ cell.key }} out_{{ cell.key }} 0 dc {{ cell.out }}
{% else %}
iin_{{ cell.key }} in_{{ cell.key }} 0 dc {{ high }}
vout_{{ cell.key }} out_{{ cell.key }} vdd dc {{ cell.out }}
{% endif %}
{% if cell.cascode %}
vcas_{{ cell.key }} vcas_{{ cell.key }} shift_{{ cell.key }} dc {{ cell.vcas[0] }}
ecas_{{ cell.key }} shift_{{ cell.key }} 0 in_{{ cell.key }} 0 1
X{{ cell.key }} in_{{ cell.key }} out_{{ cell.key }} vcas_{{ cell.key }} {{ cell.rail }} {{ cell.name }}
{% else %}
X{{ cell.key }} in_{{ cell.key }} out_{{ cell.key }} {{ cell.rail }} {{ cell.name }}
{% endif %}
{% endfor %}

.control
set noaskquit
op
{% for cell in cells %}
let ratio = {{ cell.sign }} * i(vout_{{ cell.key }}) / {{ high }}
set high_{{ cell.key }} = $&ratio
echo "ratio_{{ cell.key }} = $&ratio"
{% endfor %}
{% for cell in cells %}
alter iin_{{ cell.key }} dc = {{ low }}
{% if cell.cascode %}
alter vcas_{{ cell.key }} dc = {{ cell.vcas[1] }}
{% endif %}
{% endfor %}
op
{% for cell in cells %}
let ratio = {{ cell.sign }} * i(vout_{{ cell.key }}) / {{ low }}
let error = 100 * abs($high_{{ cell.key }} - 1)
if 100 * abs(ratio - 1) > error
  let error = 100 * abs(ratio - 1)
end
echo "ratio_low_{{ cell.key }} = $&ratio"
echo "err_{{ cell.key }}_pct = $&error"
{% endfor %}
quit
.endc
.end
