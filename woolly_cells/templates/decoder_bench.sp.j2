* ----------------------------------------------------------------------------
* decoder_bench.sp: one decoder strip through a code sequence, lines loaded
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}

* supplies
vddd    vddd    0 {{ vdd }}
vssd    vssd    0 0
vssa    vssa    0 0

* inputs
{%- for name, wave in inputs.items() %}
v{{ name | lower }} {{ name | lower }} 0 {{ wave }}
{%- endfor %}

* loads of the matrix beyond the strip
{%- for name, load in loads.items() %}
cload_{{ name | lower }} {{ name | lower }} 0 {{ "%.4e" % load }}
{%- endfor %}

xdut {{ ports | map("lower") | join(" ") }} {{ cell }}

.control
set wr_vecnames
set wr_singlescale
tran {{ "%.3e" % step }} {{ "%.4e" % stop }} 0 {{ "%.3e" % step }}
{%- for name, node in probes.items() %}
let {{ name }} = v({{ node }})
{%- endfor %}
wrdata {{ data }} {{ probes | join(" ") }}
.endc
.end
