{#- the held output resistance of the compliance benches, from two cells in hold: the read source of one is ramped
    rout_step V above its node's middle and then as far below it, that of its twin stays; both benches name the
    sources <prefix>rstep and <prefix>rtwin, whose current falls by rout_step / rout when the node is stepped up -#}
{% macro figures(source) -%}
meas tran step_base find i({{ source }}rstep) at={{ rout_base_read }}
meas tran twin_base find i({{ source }}rtwin) at={{ rout_base_read }}
meas tran step_up find i({{ source }}rstep) at={{ rout_up_read }}
meas tran twin_up find i({{ source }}rtwin) at={{ rout_up_read }}
meas tran step_down find i({{ source }}rstep) at={{ rout_down_read }}
meas tran twin_down find i({{ source }}rtwin) at={{ rout_down_read }}
* each side is taken from the difference before the first ramp, which holds the two cells' own mismatch
let shift_up = (twin_up - step_up) - (twin_base - step_base)
let shift_down = (step_down - twin_down) - (step_base - twin_base)
* under 0.1 nS the shifts are within the simulator's current tolerance, so the figure stops at 10 Gohm there rather
* than take the sign of that noise or divide by zero
let conductance_both = (shift_up + shift_down) / (2 * {{ rout_step }})
let conductance_up = shift_up / {{ rout_step }}
let conductance_down = shift_down / {{ rout_step }}
if abs(conductance_both) < 1e-10
  let conductance_both = 1e-10
end
if abs(conductance_up) < 1e-10
  let conductance_up = 1e-10
end
if abs(conductance_down) < 1e-10
  let conductance_down = 1e-10
end
let rout_both = 1 / conductance_both / 1e6
let rout_up = 1 / conductance_up / 1e6
let rout_down = 1 / conductance_down / 1e6
echo "rout_mohm = $&rout_both"
echo "rout_up_mohm = $&rout_up"
echo "rout_down_mohm = $&rout_down"
{%- endmacro %}
