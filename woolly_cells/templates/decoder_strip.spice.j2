{#- --------------------------------------------------------------------------
    decoder_strip.spice.j2: gates of one decoder strip, included by each strip
    -------------------------------------------------------------------------- #}
{%- macro size(device) -%}
{{ device.model }} w={{ (device.w * device.fingers) | round(4) }} l={{ device.l }} nf={{ device.fingers }}
{%- endmacro %}

.subckt {{ strip.cell }} {{ strip.ports | join(" ") }}
{%- for gate in strip.gates %}
{%- set a = gate.inputs[0] %}
{%- set out = gate.output %}

* {{ gate.name | lower }}: {{ gate.kind }} ({{ gate.role }})
{%- if gate.kind == "inverter" %}
X{{ gate.name }}_N {{ out }} {{ a }} VSSD VSSA {{ size(gate.nfet) }}
X{{ gate.name }}_P {{ out }} {{ a }} VDDD VDDD {{ size(gate.pfet) }}
{%- elif gate.kind == "nand2" %}
{%- set b = gate.inputs[1] %}
X{{ gate.name }}_N1 {{ out }} {{ a }} {{ gate.name }}_STACK VSSA {{ size(gate.nfet) }}
X{{ gate.name }}_N2 {{ gate.name }}_STACK {{ b }} VSSD VSSA {{ size(gate.nfet) }}
X{{ gate.name }}_P1 {{ out }} {{ a }} VDDD VDDD {{ size(gate.pfet) }}
X{{ gate.name }}_P2 {{ out }} {{ b }} VDDD VDDD {{ size(gate.pfet) }}
{%- elif gate.kind == "nor2" %}
{%- set b = gate.inputs[1] %}
X{{ gate.name }}_N1 {{ out }} {{ a }} VSSD VSSA {{ size(gate.nfet) }}
X{{ gate.name }}_N2 {{ out }} {{ b }} VSSD VSSA {{ size(gate.nfet) }}
X{{ gate.name }}_P1 {{ out }} {{ a }} {{ gate.name }}_STACK VDDD {{ size(gate.pfet) }}
X{{ gate.name }}_P2 {{ gate.name }}_STACK {{ b }} VDDD VDDD {{ size(gate.pfet) }}
{%- endif %}
{%- endfor %}
.ends {{ strip.cell }}
