* ----------------------------------------------------------------------------
* drawn_devices.sp: drawn devices held at their operating points
* ----------------------------------------------------------------------------
{{ header }}
{%- for item in devices %}

* {{ item.name }}
vd_{{ item.name }} d_{{ item.name }} 0 dc {{ "%.6f" % item.drain }}
vg_{{ item.name }} g_{{ item.name }} 0 dc {{ "%.6f" % item.gate }}
vs_{{ item.name }} s_{{ item.name }} 0 dc {{ "%.6f" % item.source }}
x{{ item.name }} d_{{ item.name }} g_{{ item.name }} s_{{ item.name }} 0 {{ item.model }} w={{ item.w }} l={{ item.l }} nf={{ item.fingers }}
{%- endfor %}

.option reltol=1e-7 abstol=1e-15
.control
op
{%- for item in devices %}
let id_{{ item.name }} = -i(vd_{{ item.name }})
let gm_{{ item.name }} = @m.x{{ item.name }}.m{{ item.model }}[gm]
print id_{{ item.name }} gm_{{ item.name }}
{%- endfor %}
.endc
.end
