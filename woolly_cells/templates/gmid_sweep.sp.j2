* ----------------------------------------------------------------------------
* gmid_sweep.sp: DC sweeps of {{ model }} for the gm/ID tables
* ----------------------------------------------------------------------------
{{ header }}
vds drain  0 0
vgs gate   0 0
vbs bulk   0 0
{% for length in lengths %}
x{{ loop.index }} drain gate 0 bulk {{ model }} w={{ width }} l={{ length }}
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{%- for length in lengths %}
{%- set device = "@m.x" ~ loop.index ~ ".m" ~ model %}
save {% for name in quantities %}{{ device }}[{{ name }}] {% endfor %}
{%- endfor %}
{%- for vsb in vsb_values %}

* source-body voltage {{ vsb }} V
alter vbs dc = {{ -vsb if polarity > 0 else vsb }}
dc vgs {{ 0 }} {{ polarity * vgs_stop }} {{ polarity * vgs_step }} vds 0 {{ polarity * vds_stop }} {{ polarity * vds_step }}
{%- for length in lengths %}
{%- set device = "@m.x" ~ loop.index ~ ".m" ~ model %}
* ngspice gives id, vth and vdsat of a pfet as magnitudes already
let id_{{ loop.index }}   = {{ device }}[id]
let gm_{{ loop.index }}   = {{ device }}[gm]
let gds_{{ loop.index }}  = {{ device }}[gds]
let gmbs_{{ loop.index }} = {{ device }}[gmbs]
let cgg_{{ loop.index }}  = {{ device }}[cgg]
let cgs_{{ loop.index }}  = -{{ device }}[cgs]
let cgd_{{ loop.index }}  = -{{ device }}[cgd]
let vth_{{ loop.index }}  = {{ device }}[vth]
let vdsat_{{ loop.index }} = {{ device }}[vdsat]
{%- endfor %}
wrdata sweep_{{ loop.index0 }}.txt {% for length in lengths %}id_{{ loop.index }} gm_{{ loop.index }} gds_{{ loop.index }} gmbs_{{ loop.index }} cgg_{{ loop.index }} cgs_{{ loop.index }} cgd_{{ loop.index }} vth_{{ loop.index }} vdsat_{{ loop.index }} {% endfor %}
destroy all
{%- endfor %}
echo sweeps = {{ vsb_values | length }}
.endc
.end
