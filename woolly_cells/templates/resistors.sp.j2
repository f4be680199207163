* ----------------------------------------------------------------------------
* resistors.sp: corner values of the load and bias resistors
* ----------------------------------------------------------------------------
{{ header }}
{%- for item in resistors %}
v{{ item.name }} top_{{ item.name }} 0 {{ item.volts }}
x{{ item.name }} top_{{ item.name }} 0 0 {{ item.model }} l={{ item.l }}
{%- endfor %}

.control
op
{%- for item in resistors %}
let r_{{ item.name }} = -v(top_{{ item.name }}) / i(v{{ item.name }})
print r_{{ item.name }}
{%- endfor %}
.endc
.end
