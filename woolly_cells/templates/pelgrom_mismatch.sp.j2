* ----------------------------------------------------------------------------
* pelgrom_mismatch.sp: mismatch samples of {{ model }} for the Pelgrom fit
* ----------------------------------------------------------------------------
{{ header }}
vds drain 0 {{ vds }}
vgs gate  0 {{ vgs_start }}
{% for index in range(1, count + 1) %}
x{{ index }} drain gate 0 0 {{ model }} w={{ width }} l={{ length }}
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{%- for index in range(1, count + 1) %}
{%- set device = "@m.x" ~ index ~ ".m" ~ model %}
save {{ device }}[id] {{ device }}[gm] {{ device }}[vdsat]
{%- endfor %}

* gate sweep
dc vgs {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }}
{%- for index in range(1, count + 1) %}
{%- set device = "@m.x" ~ index ~ ".m" ~ model %}
let id_{{ index }}    = {{ device }}[id]
let gm_{{ index }}    = {{ device }}[gm]
let vdsat_{{ index }} = {{ device }}[vdsat]
{%- endfor %}
wrdata {{ data }} {% for index in range(1, count + 1) %}id_{{ index }} gm_{{ index }} vdsat_{{ index }} {% endfor %}
echo devices = {{ count }}
.endc
.end
